# Athryn

Athryn is the transmit-clock PLL of a serial-link transceiver. It multiplies a 400 MHz reference to
6.4 GHz for a 12.8 Gb/s half-rate serializer, and to 5.6 or 7.2 GHz for 11.2 and 14.4 Gb/s. It is an
integer-N charge-pump loop built at transistor level on the ASAP7 predictive FinFET kit (nmos_lvt
and pmos_lvt at 0.7 V +-5%, -40 to 125 C). The oscillator is a three-stage inverter ring whose band is
set by a 5-bit switched MOS capacitor array in each stage, as a banded wideband LC tank sets its band.
Two MOS varactors a stage, one on the integral node vint and one on the proportional node vprop, add
the two loop paths inside the oscillator, so no large capacitor sits behind the loop resistor.

```
              up/upb dn/dnb               vint   +---------------------------+
ref ---->+-----+------->+-------------+---+----->| ring: 3 x ring_stage       |
400 MHz  | pfd |        |  cpump_int  |   Ci     | inverter, cap_array,       |-- ring_out --> buffer --> out (10 fF)
fb  ---->+-----+------->+-------------+ vprop    | varactors on vint, vprop   |
  ^                     | cpump (prop)|--+--R-- vcm (buffer)                   |
  |                     +-------------+  Cp      +-------------+-------------+
  |                   iref_i ^   ^ iref_p        lpf: hold ladder vlo, vcm, vhi; vmon
  |                        +-+---+-+                            |
  |                        |  bias |                            v
  |   +--------+  f/2   +------+                             ring_out
  +---| div789 |<-------| div2 |<-------------------------------+
      +--------+        +------+
```

The loop runs at 8 MHz bandwidth. Both pumps are current-steering with a 5-bit current DAC, the
proportional pump working into R = 1.5 kOhm bypassed by Cp = 0.8 pF and returned to a vcm buffer, the
integral pump into Ci = 10 pF. A TSPC divide-by-2 and a synchronous divide-by-7, 8 or 9 of TSPC flops
give N = 14, 16 or 18. The control logic under rtl/ holds the start-up sequencer, the band search,
the gain trim of both pumps, the lock and loss-of-lock detector and a register block. The loop model
under model/ is a sampled loop whose ring, pump, filter and divider tables come from block runs at
the corner. It holds the trim arithmetic that the logic is checked against.

A spread-spectrum mode gives a triangular down-spread of up to 4686 ppm (spread code 15 of 15, 312.5
ppm a code) at 31.25 kHz. The logic on fb_clk runs the triangle and a MASH 1-1 modulator with a
four-bit dither, whose step code of -2 to +1 drives a circular selector over six phases T0/3 apart,
retimed from the divide-by-2 by the ring's rising edges. The selector and its retiming chain are
cells of their own, judged on the transistor ring by the fraction bench of sweeps/sweeps.toml (rows
ssc_phase_order, ssc_setup_margin, ssc_hold_margin, ssc_miscounted and ssc_step_error), which `make
ssc-divider` runs and CI's signoff run leaves out for its time; the top still divides through
div2 into div789. The model judges the peak spread, the spur at fixed fractions, the jitter in the
mode and the step-error limit at every corner and N (rows ssc_peak_spread, ssc_spur, ssc_jitter and
ssc_step_limit), and the logic bench the modulation frequency and the peak spread of the logic's own
sequence. The mode's rows are new since the run named below, and their open items stand in
signoff/pending.

## Results

Each figure below names its source and its run. Schematic figures come from the transistor benches
with estimated wire loads, and no figure comes from an extracted layout, because nothing analog is
drawn. Model figures come from the loop model fed by block runs at the same corner. All figures are
those of one `.ci/run` on a clean clone of 4330c94 (commit "Out-of-reach records: pump_dummy_offset
and the three missed PFD rows name the records of their attempts in doc/attempts"), whose signoff run
judged every row below, the reference spur among them, and ended in SIGNOFF OPEN, with every open
item on signoff/pending, and whose five planted faults were all caught. It took 4826 s of wall time
and 35539 CPU s on 8 cores; a CI run on a clean clone of fd4dfa1, whose circuits and benches are the
same, gave the same figures. Everything that is not met stands in
signoff/pending with its reason.

| Row | Limit | tt_25c | ss_125c | ff_m40c | Source, run |
|---|---|---|---|---|---|
| range_low, ring.fmin_ghz | at most 5.6 GHz | 4.095 | 3.283 | 4.840 | schematic, ring bench |
| range_high, ring.fmax_ghz | at least 7.2 GHz | 11.44 | 8.44 | 15.19 | schematic, ring bench |
| band_overlap, ring.overlap_ratio | at least 0.333 | 2.866 | 3.094 | 2.774 | schematic, ring bench |
| range_high_wire2, ring.fmax_ghz | at least 7.2 GHz | 11.36 | 8.37 | 15.12 | schematic, ring bench, wire_scale = 2 |
| bandwidth, model.bw_mhz (N = 14, 16, 18) | 6 to 10 MHz | 8.17, 7.94, 8.24 | 8.08, 8.46, 8.39 | 7.14, 7.43, 6.70 | model, model bench |
| peaking, model.peaking_db | at most 1.5 dB | 0.89, 0.92, 0.84 | 0.82, 0.88, 0.80 | 0.93, 1.05, 0.92 | model, model bench |
| settling, model.settle_ns | at most 1000 ns | 595, 595, 640 | 648, 580, 632 | 690, 585, 712 | model, model bench |
| jitter, model.rj_ps | at most 5 ps | 0.696 | 1.090 | 0.528 | model on schematic noise, model bench |
| reference_spur, spur.spur_dbc | at most -35 dBc | -90.65 | -72.69 | -68.50 | schematic, spur bench |
| duty_cycle, duty.duty_pct (worst of 20 seeds) | 47 to 53% | 50.42 | 50.64 | 50.30 | schematic, duty bench |
| lock_typical, lock_every_corner, loop.lock_error_ps | at most 10 ps | 3.65 | 2.68 | 5.31 | schematic, loop bench, settling run |
| lock_count, loop.count_error | at most 0 | 0 | 0 | 0 | schematic, loop bench, ten-cycle and divider runs |
| lock_correction, loop.correction_sign | at least 1 | 1 | 1 | 1 | schematic, loop bench, ten-cycle run |
| model_agreement, loop.agreement_pct | at most 20% | 4.2 | 5.4 | 8.8 | schematic and model, loop bench |
| power, loop.power_mw | at most 12 mW | 2.52 |  |  | schematic, loop bench, ten-cycle run |
| logic_bench, logic.failures | at most 0 | 0 of 31 cases |  |  | logic bench (cocotb around the model) |
| logic_reset, logic.unknown_outputs | at most 0 | 0 |  |  | logic bench (Icarus reset test) |
| logic_setup_slack, flow.setup_slack_ns | at least 0 ns | 0.178 |  |  | routed layout, flow bench (ORFS, SS and FF Liberty, 5% derate) |
| logic_hold_slack, flow.hold_slack_ns | at least 0 ns | 0.021 |  |  | routed layout, flow bench |
| logic_route, flow.violations | at most 0 | 0 (routing DRC and antenna nets) |  |  | routed layout, flow bench |

The model bench trims band 20, 14 and 10 at tt_25c (icode 10, 6, 5 and pcode 16, 13, 12 for N = 14,
16 and 18) and measures the PFD's local gain about the static offset there at 1.25 to 1.34 for the
integral pump and 1.24 to 1.25 for the proportional pump (1.19 to 1.21 and 1.13 to 1.14 over +-10 ps,
which the settling takes). The loop bench's own trim picks band 14, icode 6 and pcode 13 at tt_25c,
band 6, icode 9 and pcode 12 at ss_125c and band 22, icode 5 and pcode 15 at ff_m40c, and its
transistor runs start from those. The settling runs settle after 458, 395 and 488 ns and stop at
cycles 224, 192 and 240, with a static phase offset of 0.89, -1.45 and 2.67 ps.

The jitter is an estimate from the ring's impulse sensitivity and the devices' .noise, with the
dividers', PFD's and buffer's edges from each stage's .noise at its trip point over its slew, the
reference taken as noiseless and flicker noise from the device model's defaults. The spur bench closes the transistor loop from a computed
operating point at the trim's band and codes in the same run. doc/margins.rst gives
every binding row with the wire loads as drawn and doubled.

Rows of the project's own configuration, also judged at every corner:

| Row | Limit | tt_25c | ss_125c | ff_m40c | Source, run |
|---|---|---|---|---|---|
| pump_dummy_offset, pump.dummy_offset_mv (8 seeds) | at most 1 mV | 3.23 | 3.27 | 3.16 | schematic, pump bench |
| pump_reset_offset, pump.reset_offset_ps (worst seed) | at most 3 ps | 2.34 | 2.25 | 2.27 | schematic, pump bench |
| pump_dummy_phase_margin, pump.dummy_phase_margin_deg | at least 50 deg | 65.7 | 69.9 | 60.1 | schematic, pump bench |
| pump_source_sink, pump.source_sink_pct | at most 2% | 0.27 | 0.77 | 0.12 | schematic, pump bench |
| pump_after_pulse, pump.after_pulse_fc (worst code) | at most 0.05 fC | 0.011 | 0.013 | 0.011 | schematic, pump bench |
| pump_compliance_low, pump.compliance_low_v | at most 0.18 V | 0.100 | 0.122 | 0.100 | schematic, pump bench |
| pump_compliance_headroom, pump.compliance_headroom_v | at most 0.18 V | 0.132 | 0.168 | 0.110 | schematic, pump bench |
| pfd_gain_slope, pfd.gain_slope (both pumps, three code pairs) | 0.8 to 1.3 | 1.12 to 1.21 | 1.14 to 1.22 | 1.11 to 1.22 | schematic, pfd bench |
| pfd_up_pulse, pfd_dn_pulse (range over pumps and codes) | 20 to 55 ps | 29.8 to 37.6 | 42.6 to 49.8 | 21.2 to 29.8 | schematic, pfd bench |
| pfd_gain_max, pfd.gain_max (worst pump and code) | at most 1.3 | 1.375 | 1.297 | 1.414 | schematic, pfd bench |
| pfd_pulse_difference, pfd.pulse_difference_ps (worst pump and code) | at most 5 ps | 7.77 | 6.65 | 8.59 | schematic, pfd bench |
| pfd_complement, pfd.complement_width_error_ps (worst code pair) | at most 5 ps | 14.08 | 18.78 | 11.62 | schematic, pfd bench |
| pfd_edge_up, pfd.edge_up_ps | at most 15 ps | 7.56 | 11.68 | 5.14 | schematic, pfd bench |
| lpf_vcm_noise, lpf.vcm_noise_ratio | at most 1 | 0.578 | 0.758 | 0.590 | schematic, lpf bench |
| lpf_ref_settle, lpf.ref_settle_us | at most 30 us | 6.87 | 10.07 | 4.25 | schematic, lpf bench |
| lpf_vcm_shift, lpf.vcm_shift_pct | at most 1% | 0.262 | 0.801 | 0.149 | schematic, lpf bench |
| lpf_vcm_rout, lpf.vcm_rout_ohm | at most 30 Ohm | 3.65 | 12.49 | 1.71 | schematic, lpf bench |
| lpf_vcm_hold_peak, lpf.vcm_hold_peak_mv | at most 1 mV | 0.0042 | 0.0081 | 0.0038 | schematic, lpf bench |
| lpf_hold_settle, lpf.hold_settle_us | at most 3 us | 1.39 | 2.05 | 0.88 | schematic, lpf bench |
| lpf_vmon_low_flag, lpf.vmon_low_flag_cycles | at most 1 reference cycle | 1 | 1 | 1 | schematic, lpf bench |
| lpf_vmon_high_flag, lpf.vmon_high_flag_cycles | at most 1 reference cycle | 1 | 1 | 1 | schematic, lpf bench |
| ring_duty, ring.duty_pct | 49 to 51% | 50.01 | 50.15 | 49.93 | schematic, ring bench |
| duty_cycle_wire2, duty.duty_pct, wire_scale = 2 (sweeps/sweeps.toml) | 47 to 53% | 50.42 | 50.66 | 50.30 | schematic, duty bench outside CI (make duty-wire2) |
| ring_supply_sensitivity, ring.kvdd_ghz_per_v | at most 6 GHz/V | 3.96 | 5.02 | 1.52 | schematic, ring bench |
| trim_kprop, model.kprop_error_pct | -10 to 10% | 7.57, 4.02, 9.31 | 5.53, 9.10, 9.58 | -4.72, -2.99, -9.99 | model, model bench |
| trim_omega_n2, model.wn2_error_pct | -25 to 25% | 9.2, 7.4, 4.9 | -4.8, 10.0, -0.8 | -8.1, 9.8, -19.7 | model, model bench |
| loop_offset, loop.offset_ps | -3 to 3 ps | 0.89 | -1.45 | 2.67 | schematic, loop bench, settling run |
| loop_integral_ratio, loop_proportional_ratio | 0.5 to 2 | 0.920, 1.059 | 0.997, 1.044 | 0.955, 0.999 | schematic, loop bench, ten-cycle run |

![Ring bands at tt_25c](doc/plots/tuning_tt.png)

The tuning curves are the ring bench at tt_25c on the schematic, each band at vint = vlo, vcm and vhi
with vprop at vcm. The dashed lines mark 5.6, 6.4 and 7.2 GHz.

![Lock transient at tt_25c](doc/plots/lock_tt_25c.png)

![Lock transient at ss_125c](doc/plots/lock_ss_125c.png)

![Lock transient at ff_m40c](doc/plots/lock_ff_m40c.png)

The lock transients are the loop bench's settling runs at each corner in the CI run named above,
sampled once a reference cycle: the PFD, pumps, bias, filter and monitor as transistors, the ring and
dividers as a phase integrator fitted to a transistor ring run at the corner. `make plots` draws them
from the lock_transient.csv of each run folder, with tools/plots.py.

## The loop bench

The loop bench is the second role of the model bench's script (`python3 -m bench.model_bench
--loop`). For N = 16 it measures the ring in the bands that the trim visits (the chosen band at 15
vint points and 9 vprop points), the pumps, the vcm buffer, the hold switch and the dividers, runs the
model's trim on those tables, measures the PFD's gain at the trimmed codes, and presets the transistor
runs with the trim's band, icode, pcode and locked vint. No code or target of the bench is a constant
of its own. 20 ns of the whole transistor deck costs about 300 s of CPU, so a transistor run from the
625 ps step through its settling would take six to seven hours a corner, and two runs serve, side by
side with the divider counts, one ngspice thread each:

- Ten reference cycles on transistors alone, started from an operating point with vint and vprop
  held by sources, with the PFD held off for 20 ns after the supply ramp. The run stops there, reads
  the fb edges and the ring's frequency, sets the reference to the ring's own fb period, and resumes,
  and stops again four cycles after enable, where the reference's remaining edges follow its last
  edge at fb's period measured since enable, because enabling the PFD lengthens fb's period by 1 to
  4 ps. After three more cycles in lock the reference is stepped by 300 ps. Ring edges are
  counted in every fb period (loop.count_error is the worst difference from 16). loop.correction_sign
  is 1 only when the vint change over the ten cycles lies within a factor of 2 of 10 Ii e / Ci from
  the measured errors, and the error after ten cycles within a factor of 2 of the model's at that
  corner, with the model started in lock from the trim's locked vint (loop.integral_ratio,
  loop.proportional_ratio). vint is averaged over whole ring periods,
  and no drift is extrapolated. loop.power_mw is the IP's supply with the buffer and its 10 fF load.
  The run keeps a 2 ps maximum step, because its transistor ring is not converged at 5 ps.
- The settling run holds the PFD, both pumps, the bias, the filter and the monitor on transistors,
  with the ring and dividers as a phase integrator that reads the chosen band's tables of frequency
  against vint and vprop, and the varactors' charge on vint and vprop. It starts from a computed
  operating point: ngspice solves the deck's operating point with the phase, vint, vprop and the held
  operating point's nodes forced to their values, then releases them (no uic). The PFD stays off for
  12 ns, the 625 ps step is applied against fb at enable, and the run stops once the error has settled
  within 2 ps and held for 32 cycles and its tail gives an end value, or fails at its 320th cycle.
  loop.lock_error_ps is the largest error over those 32 cycles. loop.offset_ps is the median of the
  last 32 cycles where they hold within 0.25 ps, and otherwise the end value of one exponential decay
  fitted to the settled tail. It runs with chgtol at 1e-17 C
  and a 10 ps maximum step with gear integration. Where ngspice stalls with a timestep too small
  it runs again with gear at 5 ps, then with trap at 5 ps, and then with trap at 3 ps. The model's own time-stepped
  loop, on the same tables and codes, starts from the run's vint and vprop at enable, and its phase
  and vint responses are compared with the run's (loop.agreement_pct, the larger of the two, each as
  a share of the model's peak change).
- The transistor dividers are driven by the transistor ring at band 0 with vint at vhi and at band 31
  with vint at vlo, in every mode, each printing loop.count_error.

`make step-check` runs the first 80 ns of the settling deck at its first step and of the ten-cycle deck
at 5 ps, each against 2 ps, at tt_25c. The settling deck with gear at 10 ps lies within 0.047 ps of
phase error and 0.0009 mV of vint of the 2 ps run over 23 cycles, for 319 s of CPU against 629 s. The
ten-cycle deck at 5 ps moves its error by 10.6 ps, because its transistor ring runs slow at that step,
so it stays at 2 ps (step-check at tt_25c, schematic).

## The spur bench

The spur bench measures its own block tables and runs the model's trim for N = 16 as the loop bench
does, then runs the settling deck at the trim's band, codes and locked vint from a computed operating
point with no phase step. The error is judged from cycle 64 on, every 16 cycles up to cycle 192, and
once it has held within 0.25 ps for 32 cycles, 24 more cycles are recorded. The reference sidebands
come from the ripple of vint and vprop at the first four reference harmonics through Kvi and Kvp of
the band's tables at the record's mean voltages, and spur.spur_dbc is the largest of them.

## Setting up and running

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit in $PDK_ROOT, Icarus Verilog,
Yosys with read_slang, Python 3.11 and `signoff`, the project's sign-off tool. signoff runs every bench
at every corner and judges each figure against the specification's limits and the project's own rows.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on signoff/pending.

```
make test       # the measurement code's, model's and logic bench's tests (one pytest a file, side by side) and the logic's synthesis
make signoff    # builds, then runs `signoff run signoff/athryn.toml` and prints signoff/pending
```

Both commands create a virtual environment under build/ with numpy, scipy, matplotlib, pytest,
control and cocotb from requirements.txt, and install the project's bench and model packages into it
in editable form (pyproject.toml). signoff starts each bench as `python3 -m bench.NAME` from the
project's root. `make rtl` synthesises the logic for the ASAP7 cells at the
slow corner with Yosys and fails on any latch. `make cases` reruns the model bench at each corner and
rewrites the block tables in tests/cases/ that the logic bench reads. `make blocks` runs the divider
bench at tt_25c, which no row reads, and `make step-check` the step comparison of the loop's decks. `make wire2` runs the model bench at every corner and the loop bench at tt_25c with every wire load doubled, `make duty-sweep` the duty bench near 5.6 and 7.2 GHz at tt_25c, `make duty-wire2` the duty bench with doubled wires from sweeps/sweeps.toml, `make ssc-divider` the fractional divider's runs on the transistor ring at every corner from the same file, `make spur` the spur bench at every corner, and `make isf-check` the check of the jitter estimate's impulse sensitivity against a seeded noise current. `make crossings` runs each block's
shortest bench at the crossings of sweeps/crossings.toml and writes their tables into
doc/crossings.rst. `make flow` runs the logic through OpenROAD-flow-scripts ($FLOW_HOME) into a clean
build/flow, and `make layout-plot` draws the routed logic's metals into doc/plots/logic_layout.png,
running the flow first when build/flow holds no GDS. `make plots` redraws the other PNG files under
doc/plots from the runs of `make signoff`. The logic bench runs three Icarus workers unless LOGIC_WORKERS says otherwise.
CI (.ci/run) runs `make setup`, `make build`, `make test` and `make signoff`, and prints its wall time
and the CPU time of its children, against a budget of 45 minutes of wall time on 8 cores and 230 CPU
minutes. The CI run named under Results took 4826 s of wall time and 592 CPU minutes (signoff's spec
check 4313 s, faults 371 s), so the budget is not met (signoff/pending, ci_time). The last CI run on a clean clone, of 42c4312, took 5883 s of wall time and 751 CPU minutes (spec check 5257 s, faults 504 s), within the 7200 s at which CI stops.
`make signoff` starts signoff
with -j 40, so that every bench run starts at once; the loop and spur benches run at normal
priority, the model bench under `nice -n 10` and every other bench under `nice -n 19`. Every ngspice,
Icarus and flow run takes one of as many slots as the machine has cores (bench/spicerun.py). The
flow and the loop, spur and model benches (ATHRYN_PRIORITY=first in their commands) take a free
slot before the other benches' runs. The PFD, divider and pump benches submit all of their runs at once, and the
model bench up to six.
A batch deck that two benches need, such as the block tables that the loop, spur and model benches
share at a corner, runs once, and the other benches take its log and data from
build/signoff/athryn/shared_runs. Benches can wait for slots through most of the loop bench's run, so the
configuration sets patience = 3, which triples every time-out. The duty bench with doubled wires and
the fractional divider's runs are left out of CI's signoff run, because CI stops at 120 minutes.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: pfd, cpump (proportional), cpump_int (integral), lpf, vmon, bias, ring_stage, cap_array, ring, div2, tspc_dff, div789, buffer and the analog top athryn |
| rtl/ | the control logic, one SystemVerilog module a file, top athryn_ctrl |
| flow/ | the ORFS configuration, SDC, flow script and timing script of the routed logic |
| model/ | block tables, the time-stepped plant, the trim arithmetic and the loop model |
| bench/ | Python command benches (ring, duty, pump, lpf, divider, pfd, spur, model_bench with its loop role and the noise runs, logic, flow), the transistor loop runs and the measurement code |
| signoff/ | the configuration that CI runs, the locked limits and the pending list |
| sweeps/ | the configuration of the duty bench with doubled wires, which CI leaves out for its time, and the crossings, run by make targets |
| tests/ | known-answer tests, the cocotb bench and reset test under tests/logic, block tables and maps in tests/cases, planted faults in tests/faults |
| tools/ | the netlist rule check, the case generator, the plot scripts, the phase-error reader and the generators of the datasheet's specification table and of the crossings tables |
| doc/ | datasheet, margins with doubled wires, design review, design notes and plots |
