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
400 MHz  | pfd |        | cpump (int) |   Ci     | inverter, cap_array,       |-- ring_out --> buffer --> out (10 fF)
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
give N = 14, 16 or 18. The start-up sequencer, band search, gain trim and lock detector are logic that
is not built yet, so the loop below starts from preset codes that the bench computes from its own block
runs at the corner, as the trim would.

## Results

Every figure below is from the schematic (transistors, with estimated wire loads and no layout) and
names the command that made it. The corners are those of signoff/athryn.limits.toml.

| Row | Limit | tt_25c | ss_125c | ff_m40c | Run |
|---|---|---|---|---|---|
| range_low, ring.fmin_ghz | at most 5.6 GHz | 4.097 | 3.285 | 4.842 | ring bench |
| range_high, ring.fmax_ghz | at least 7.2 GHz | 11.436 | 8.443 | 15.188 | ring bench |
| band_overlap, ring.overlap_ratio | at least 0.333 | 2.865 | 3.093 | 2.777 | ring bench |
| range_high_wire2, ring.fmax_ghz | at least 7.2 GHz | 11.360 | 8.370 | 15.113 | ring bench, wire_scale = 2 |
| lock_typical, loop.lock_error_ps | at most 10 ps | 5.44 | | | loop bench, settling run |
| lock_every_corner, loop.lock_error_ps | at most 10 ps | 5.44 | 13.7 (not met) | not run | loop bench, settling run |
| lock_count, loop.count_error | at most 0 | 0 | 0 | not run | loop bench, ten-cycle and divider runs |
| lock_correction, loop.correction_sign | at least 1 | 1 | 1 | not run | loop bench, ten-cycle run |
| power, loop.power_mw | at most 12 mW | 2.18 | | | loop bench, ten-cycle run |

The ring bench figures come from `signoff sim signoff/athryn.toml ring --corner C` at each corner. The
loop figures come from the CI run of `signoff run signoff/athryn.toml` at commit cd6392c, which ended
SIGNOFF OPEN. At ff_m40c the pumps and bias give no operating point, so the loop bench stops there
before any loop run. At ss_125c the loop locks with a static phase offset of -13.1 ps, which puts its
largest error over the last 32 cycles above the 10 ps row. The settling run
holds the PFD, both pumps, the bias, the filter with its vcm buffer and the vint monitor as
transistors, with the ring and dividers replaced by a phase integrator fitted to the ring bench at the
corner (see below). The rows of the loop model (bandwidth, peaking, settling, jitter), the spur and
duty benches, model agreement and the logic are not built yet and stand in signoff/pending.

Figures of the review's cases at tt_25c, schematic:

| Case | Figure | Value | Run |
|---|---|---|---|
| vcm moves at the proportional trim current (limit 1% of Ip(4) R) | lpf.vcm_shift_pct | 0.273 (ss_125c 0.792, ff_m40c 0.159) | lpf bench |
| vcm buffer output resistance (limit 30 Ohm) | lpf.vcm_rout_ohm | 3.82 (ss_125c 12.6) | lpf bench |
| pump current within 5% (aim 0.18 V to vdd - 0.18 V) | pump.compliance_low_v, pump.compliance_high_v | 0.124 to 0.567 V (ss_125c 0.150 to 0.499 V) | pump bench |
| smallest reach of a band from its vcm frequency (aim 1 step) | ring.reach_steps | 1.196 (ss_125c 1.334, ff_m40c 1.140) | ring bench |
| end-band margins with doubled wires (aim 1 step) | ring.margin_low_steps, ring.margin_high_steps | 17.1 and 7.87 (ss_125c 38.5 and 2.22, ff_m40c 4.40 and 10.29) | ring bench, wire_scale = 2 |
| CPU of 20 ns of the whole transistor deck | loop.cpu_20ns_s | 230 s (ss_125c 226 s) | loop bench, timing run, CI |
| dividers count right at the top band | divider.count_error, loop.count_error | 0 at 4 and 13 GHz, every mode and corner | divider bench |

![Ring bands at tt_25c](doc/plots/tuning_tt.png)

The tuning curves are the ring bench at tt_25c on the schematic, each band at vint = vlo, vcm and vhi
with vprop at vcm. The dashed lines mark 5.6, 6.4 and 7.2 GHz.

![Lock transient at tt_25c](doc/plots/lock_tt.png)

The lock transient is the loop bench's settling run at tt_25c: the PFD, pumps, bias, filter and
monitor as transistors, the ring and dividers as the phase integrator fitted to the ring bench. The
plotted run was made by calling the bench's settling function alone, with band 14, Kvi 3.64 GHz/V and
Kvp 3.13 GHz/V and the quadratic term of the fit left out. It settles within 2 ps of its final offset
of -4.5 ps after 542 ns; the CI run, with the full fit, settles to -5.1 ps after 538 ns. `tools/plots.py` draws both plots.

## The two-run form

20 ns of the whole transistor deck (about 760 BSIM-CMG devices at a 2 ps step) takes about 230 s of
CPU at tt_25c, so a transistor run from the 625 ps step through 288 reference cycles would take about
138 minutes a corner. The loop bench therefore measures that time at each corner and takes the two-run form
when the projection passes 15 minutes:

- Ten reference cycles on transistors alone, started in lock with the reference 20 ps early, give
  loop.count_error (ring cycles over ten reference cycles less 10 N, as a magnitude),
  loop.correction_sign (whether vint moved to speed the ring up while fb was late) and loop.power_mw
  (the IP's supply, with the buffer and its 10 fF load).
- The settling run starts the loop at N = 16 from its preset with the reference 625 ps late and runs
  288 reference cycles. loop.lock_error_ps is the largest phase error over its last 32 cycles. The
  divider's delay (45 ps at tt_25c) is left out of the fitted ring and dividers, because it only
  offsets the phase.
- The transistor dividers also run at the corner's top band frequency in all three modes, each
  printing loop.count_error, so a divider that counts short fails lock_count.

## Setting up and running

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit in $PDK_ROOT, Python 3.11
and `signoff`, the project's sign-off tool. signoff runs every bench at every corner and judges each
figure against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on signoff/pending.

```
make signoff    # builds, then runs `signoff run signoff/athryn.toml` and prints signoff/pending
make test       # the measurement code's tests (pytest)
```

Both commands create a virtual environment under build/ with numpy, scipy, matplotlib and pytest.
`make blocks` runs the pump, lpf, divider and PFD benches at tt_25c, which signoff leaves out of its
run because no row of the specification reads them. The specification names the Python package control, which the model will use. It is not installed,
because the model is not built yet. `make plots` redraws the PNG files under doc/plots from the tt_25c
runs of `signoff sim`. `make loop-behavioural` runs the first loop, on behavioural blocks, that was
closed before the transistor blocks were swapped in. CI (.ci/run) runs `make setup`, `make build`,
`make test` and `make signoff`. On an 8-core machine it took 3191 s, nearly all in the loop bench,
which runs its three corners side by side at about 50 minutes each.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: pfd, cpump, lpf, vmon, bias, ring_stage, cap_array, ring, div2, tspc_dff, div789, buffer and the analog top athryn |
| bench/ | Python command benches (ring, pump, lpf, divider, pfd, loop), the measurement code and the behavioural loop deck |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | known-answer tests of the measurement code |
| tools/ | the netlist rule check, the plot script and the phase-error reader |
| doc/ | datasheet, design review, design notes and plots |
