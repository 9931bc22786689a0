Design review
=============

The plan was reviewed before design work by reading it against the requirements, with concrete cases
worked through by hand. The table keeps each fault that held, its failing case, the fix now in the
design and what covers it. Rows 9 to 24 come from a review of the first transistor loop, in which
its netlists, benches, logs and a CI run were read and short simulations were made. Rows 25 and 26
come from a second reading of the plan and the specification, in which nothing was simulated. Rows
27 to 45 come from a review of the calibration logic, the loop model and the loop at every corner,
in which the netlists, benches, RTL, model and a CI run were read, short decks were simulated, and the
RTL was run in cocotb around maps that the project had not used. Rows 46 to 57 come from a third
review of the loop at every corner and at the crossings, in which the netlists, benches, model, logs
of a CI run and of the crossings were read and short decks were simulated. Rows 58 to 62 come from a
review of the plan's spread-spectrum section, read with the requirements and the plan alone; the
mode's cells, logic and model are built, and the top does not hold the cells yet. Row 63 comes from
runs of the transistor ring with the top's loads at -40, 25 and 125 C and at 0.665, 0.70 and 0.735 V,
with the band held from calibration. Rows and benches named here are those of signoff/athryn.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Proportional trim at tt, N = 16: 40 uA of DC flows through R into a vcm made by a resistive
       divider, and the hold switch ties vint to the same node. The count reads (1 + 2 Rth/R) times
       Kvp Ip R, so a 500 Ohm divider sets pcode 1.5 times low (about 6 MHz and 1.6 dB).
     - serious
     - vcm is driven by a transistor buffer under 30 Ohm that sinks and sources the trim current.
       The hold switch ties vint to a separate unloaded ladder. The model takes the buffer's output
       resistance.
     - rows lpf_vcm_shift and lpf_vcm_rout (lpf bench, every corner)
   * - 2
     - A sign-only five-step band search lands up to one band step from the target, and a band
       that reaches only 0.7 step from vcm lets vint leave its window.
     - serious
     - The search compares its last band with its neighbour and keeps the nearer count. Every band
       reaches one step each side of vcm within the vint window.
     - row ring_reach (ring bench, every corner); logic bench case map_boundary and the search cases
       at each corner's band map
   * - 3
     - At ss_125c and N = 18 band 0 sits near 7.35 GHz at vcm, so a search that ends there sets
       cal_fail although vint can reach 7.2 GHz.
     - serious
     - cal_fail only when counts with vint held at vlo and at vhi fail to bracket the target in an
       end band.
     - logic bench cases map_end_band (an end band reached only through vint) and map_uncovered
       (no band covers the target)
   * - 4
     - A lock detector on 256-cycle windows against an exact count declares a loop 5 MHz off as
       locked, and coincident ref and fb edges flip window boundaries in true lock.
     - serious
     - Free-running ref and fb counters whose difference is a phase in cycles; lock within +-1 for
       16 windows, loss at 2 or more or when vmon flags vint outside its window.
     - logic bench cases lock_fast_5mhz and lock_slow_5mhz (never lock), lock_drift and lock_slip
       (lost), lock_coincident_edges (stays locked)
   * - 5
     - With Kprop held by the trim, Ip R reaches 0.4 V at ff_m40c and N = 14, and a 625 ps step
       drives vprop beyond the window that the pumps hold.
     - moderate
     - Kvp near 3 GHz/V with an 8 uA proportional unit, pump compliance 0.18 V to vdd - 0.18 V within
       5%, and the model clips vint and vprop at the measured compliance.
     - rows pump_compliance_low and pump_compliance_headroom (pump bench, every corner); the model
       clips vint and vprop at the measured compliance in the settling row
   * - 6
     - Repeating every block bench before a 30-minute transistor run puts one corner near 50 minutes
       against CI's 30-minute aim.
     - moderate
     - The loop bench measures only what its runs need and takes the two-run form when a transistor
       settling run would pass 15 minutes a corner.
     - loop bench prints loop.cpu_20ns_s, loop.projected_settling_min and loop.cpu_s; CI time in the
       README
   * - 7
     - An integral trim counted over 256 cycles gives about 5 counts at ss_125c and N = 14, so one
       count is 19% of omega_n squared against a 25% budget.
     - moderate
     - Every trim count runs over 2048 reference cycles.
     - logic bench cases trim_tt_25c, trim_ss_125c and trim_ff_m40c; rows trim_kprop and
       trim_omega_n2 (model bench, every corner and N)
   * - 8
     - An array of repeated unit instances has 31 internal nets a stage, and doubled wire loads take
       the top band to 7.19 GHz.
     - moderate
     - The array is weighted by fin count, and the band plan keeps 5.6 and 7.2 GHz one step inside
       the end bands with doubled wires.
     - rows range_high_wire2, ring_margin_low_wire2, ring_margin_high_wire2 and ring_reach_wire2
       (ring bench at wire_scale = 2)
   * - 9
     - The ten-cycle run could not fail on a reversed integral path. At tt the raw vint change was
       +0.77 mV, and a drift term extrapolated from a fading disturbance added +2.68 mV, so with the
       integral pump's up and dn swapped the printed change would still have read positive.
     - serious
     - The ten-cycle run steps the reference by about 300 ps, subtracts no drift, counts ring edges
       in every fb period, and passes only when the vint change lies within a factor of 2 of
       10 Ii e/Ci from the measured errors.
     - ten-cycle run of the loop bench at every corner (lock_correction, loop_integral_ratio);
       tests/test_loop.py feeds the sign code a reversed vint trace
   * - 10
     - The loop's operating point ignored .ic, so the whole deck started with the integral pump's
       dummy 127 mV from vint, outside the dummy amplifier's input range. This fits the vint
       disturbance seen after PFD enable.
     - serious
     - The operating-point deck holds vint and vprop with sources, and the transient starts from that
       point without them. The log prints dummy minus out for both pumps at the start of each run.
     - loop bench log line 'operating point with vint and vprop held'; the disturbance that is left
       stands in signoff/pending (pump_switching)
   * - 11
     - ff_m40c gave no figures. A kit inverter on a static code line stalled the supply ramp at
       -40 C, and the bias start-up's stacks of one-fin devices gave no DC operating point below about
       -33 C, while the bias without its start-up and a pump alone both converge there.
     - serious
     - Static lines are driven through 1 kOhm from sources in every bench. The bias start-up was
       reworked so that it converges at every corner, still releases and still lifts the reference
       out of its zero-current state.
     - rows pump_bias_start and pump_bias_ramp (pump bench, every corner); loop bench at ff_m40c,
       whose settling run starts from the held operating point and runs at a 3 ps step; vntol and
       the step are recorded in doc/design_notes.rst
   * - 12
     - The dummy amplifier of each pump had a 2-unit tail against a switched current of up to 31
       units and a time constant near 7 ns, and the switched nodes carried about 26 fF. Each reset
       pulse then moved charge proportional to out minus dummy onto vint, which explains static phase
       offsets of -5.1 ps at tt and -13.1 ps at ss_125c.
     - serious
     - A two-stage dummy amplifier whose output stage carries twice the code current and settles
       within 1 mV in under 1 ns after a 625 ps pulse, and a cascode between each DAC and its
       steering pair.
     - rows pump_dummy_offset, pump_after_pulse (pump bench) and loop_offset (loop bench, unmet, in
       signoff/pending)
   * - 13
     - The PFD bench loaded each output with about 1.9 fF and judged the reset unloaded, so the
       pulses that reach the pumps were never measured. The review estimated 9.6 fF on up and upb
       and 7.3 fF on dn and dnb. The loaded bench measures 3.8 fF and 2.8 fF at tt.
     - serious
     - The PFD bench is loaded with the real pumps, the drivers are tapered and balanced, and the
       pulse-width window is set from the loaded current pulses at every corner.
     - rows pfd_up_pulse, pfd_dn_pulse, pfd_pulse_difference, pfd_gain_min, pfd_gain_max (unmet at
       ff_m40c, in signoff/pending), pfd_edge_* and pfd_complement (unmet at ss_125c, in
       signoff/pending), pfd bench with both pumps, every corner
   * - 14
     - Measurement code outside bench/measure.py had no tests. A reversed overlap in ring.figures
       passed every test, a table of bands that do not overlap read 1.667, and settle_figures passed a
       loop that still drifted 0.07 ps a cycle after settling.
     - serious
     - Known-answer tests with unequal values in both orders, a reversed or swapped case and a
       truncated input for each figure function. lock_error fails when the run ends before settling
       plus 32 cycles or when the error still slopes over the last 32 cycles.
     - pytest: tests/test_ring.py, test_loop.py, test_divider.py, test_pump.py, test_pfd.py and
       test_lpf.py
   * - 15
     - The hold switch's cm tap was also the vcm buffer's reference. Moving vint from vhi to that tap
       pulled it up by about 100 mV with a 0.53 us time constant, so a 5.12 us count read Kprop about
       24% wrong.
     - moderate
     - The buffer takes its reference from a ladder of its own, and the sequencer waits 3 us
       (1200 reference cycles) after every hold change before it counts.
     - rows lpf_vcm_hold_shift, lpf_vcm_hold_peak and lpf_hold_settle; fault lpf_shared_reference;
       the logic bench checks that every count starts after its wait
   * - 16
     - The ring header follows vdd one to one, so Kvdd is about 3.9 GHz/V at tt and no bench saw
       supply noise or ripple.
     - moderate
     - The ring bench measures Kvdd at every corner and the datasheet states it. A header biased
       from a fixed current was simulated and leaves Kvdd at 3.80 GHz/V, so a regulated ring
       supply is left for later work.
     - row ring_supply_sensitivity (ring.kvdd_ghz_per_v, every corner); the datasheet states it
   * - 17
     - The bands reach 15.2 GHz at ff_m40c, while the dividers were counted to 13 GHz only, and never
       at the bottom band. A divider that drops edges reads slow, so the loop would push further up.
     - moderate
     - The loop bench counts the dividers driven by the transistor ring at band 0 with vint at vhi and
       at band 31 with vint at vlo, in every mode. The logic never starts or restarts in a band below
       band_min, the register that holds the dividers' proven range.
     - loop bench divider counts at both band ends in every mode (lock_count); logic bench case
       map_divider
   * - 18
     - Off-bit leakage at ss_125c made code 4 of the integral pump read about 22% high, so an integral
       trim at code 4 set omega_n squared about 12% low.
     - moderate
     - The integral trim runs at the default icode (8), about the locked vint.
     - row trim_omega_n2 at ss_125c (model bench); logic bench case trim_ss_125c; the DAC error at
       low codes stands in signoff/pending (pump_dac_ss)
   * - 19
     - The settling run's behavioural ring did not load vint and vprop with the varactors' charge, and
       Kvp was fitted over +-60 mV while vprop swings about 0.2 V after the step.
     - moderate
     - The behavioural ring loads both nodes with the varactors' charge fitted from a transistor ring
       run at the corner, and Kvp is fitted over the swing of the step.
     - settling run of the loop bench (lock_every_corner, model_agreement)
   * - 20
     - The lpf and pump figures that rows 1 and 5 cite were never run by CI, and make blocks ran them
       at tt only.
     - moderate
     - They are rows of the project's own configuration at every corner.
     - rows lpf_* and pump_* of signoff/athryn.toml at every corner
   * - 21
     - CI took 53 to 56 minutes, almost all in the loop bench, whose runs were serial.
     - moderate
     - The loop bench runs its simulations side by side, one ngspice thread each, and the settling run
       stops once the error has settled and held for 32 cycles. .ci/run prints its wall and CPU time.
     - .ci/run prints wall and CPU time (2173 s and 205 CPU minutes on 8 cores in the last CI run); loop
       bench prints loop.cpu_s; CI time in the README
   * - 22
     - Kvi is about 4.9 GHz/V below vcm and 2.4 GHz/V above it, so an integral trim measured from vcm
       upward set omega_n squared about twice its target for a loop that locks below vcm, with peaking
       near 1.7 dB.
     - serious
     - The integral trim runs about the locked vint: close with the default icode, settle, open,
       remove half the test charge, count, add the whole charge, count, remove the half charge, close.
     - logic bench cases steep_tt_25c, steep_ss_125c and steep_ff_m40c; rows peaking and
       trim_omega_n2 (model bench, every corner and N)
   * - 23
     - With the proportional pump's up and dn swapped the error grows about 9.5% a cycle, yet the
       integral check and the fb counts still passed.
     - serious
     - The error after ten cycles must also lie within a factor of 2 of the model's value at the
       corner.
     - row loop_proportional_ratio (ten-cycle run, every corner); tests/test_loop.py feeds a trace
       whose error grows
   * - 24
     - With no mismatch, the buffer's output was high 46.3% of the period at tt, because the ring's
       edges are unequal and the AC-coupled first stage centres the crossing on the waveform's mean.
     - serious
     - A continuous duty-cycle correction loop of transistors around the buffer integrates the
       output's mean against vdd/2 onto the first stage's bias, with no trim code.
     - row ring_duty (ring bench, every corner, no mismatch); the mismatch bench (duty_cycle)
       stands in signoff/pending
   * - 25
     - lock_count as output cycles less 10 N with only a maximum of 0 passes a div789 that divides
       by 7 when set to 8 (about -8), and N = 14 and 18 are never counted on transistors.
     - serious
     - loop.count_error is printed as a magnitude, and the loop bench runs the transistor dividers
       in all three modes at its corner's top band frequency, printing each magnitude.
     - loop bench, every corner (lock_count)
   * - 26
     - The model agreement row compares phase responses only, so an integral path at 40% of its
       current (settling near 1.2 us) differs by about 7% of the step and passes the 20% row.
     - serious
     - agreement_pct is the larger of the phase-response and the vint-response differences, each
       as a share of the model's peak change.
     - loop bench prints loop.agreement_phase_pct, loop.agreement_vint_pct and their larger,
       loop.agreement_pct (model_agreement)
   * - 27
     - The transistor loop ran at codes of its own. The loop bench computed icode 8 and pcode 18 at
       tt_25c from constants and one straight vprop slope, while the model's trim picks band 14,
       pcode 16 and icode 7 on the same corner, so the lock and agreement rows described an untrimmed
       loop with a behavioural ring 30 to 40% weak on the side of vprop that the step drives.
     - serious
     - The loop bench is the second role of the model bench's script. It measures the bands that its
       trim visits, runs the trim, and presets the transistor deck with the trim's band, codes and
       locked vint. The settling run's ring follows the measured vprop curve.
     - loop bench log (loop.band, loop.icode, loop.pcode at every corner); tests/test_model_bench.py
       test_loop_preset_is_the_trims_choice and tests/test_loop.py
       test_run_refuses_a_preset_that_is_not_the_trim
   * - 28
     - model_agreement compared the transistors with a stand-in: linear pumps from two codes, a flat
       voltage shape, compliance fixed at 0.18 V from the rails and no vcm buffer resistance.
     - serious
     - The comparison runs the model's own code on the tables that the loop bench measures at the
       corner.
     - row model_agreement (loop bench, every corner)
   * - 29
     - The 30.7% agreement miss at ff_m40c came from the start. After the uic start the pumps' internal
       nodes sat far from their operating point, vint stayed flat for three or four cycles, and the
       model delivered full charge from the first cycle and relaxed vprop for a quarter period.
     - serious
     - The PFD stays disabled for about 20 ns after the uic start, the phase step is applied against
       fb at enable, and the model starts from the run's state at enable.
     - row model_agreement at ff_m40c (loop bench); tests/test_model.py
       test_first_pulse_of_a_step_keeps_its_width_with_vprop_just_off_its_target
   * - 30
     - The model took the PFD's gain from phase error to charge as 1, while the PFD's least-squares
       slope over +-10 ps is about 1.15 at every corner. With both paths scaled by it the tt_25c,
       N = 16 loop moves from 7.80 MHz and 0.85 dB to 8.86 MHz and 0.77 dB.
     - serious
     - The PFD bench prints each pump's least-squares slope, the model's tables carry it at the
       trimmed codes and it scales Kprop and omega_n squared, and the trim's targets carry the PFD's
       nominal gain.
     - rows bandwidth, peaking and settling (model bench, every corner and N, with model.pfd_gain_int
       and model.pfd_gain_prop printed); row pfd_gain_slope (pfd bench); tests/test_pfd.py of gain_slope
   * - 31
     - The pump and PFD rows were read at codes 16 and 17, while the trim uses integral codes 4 to 11,
       where the switch charge over the current is two to four times larger.
     - serious
     - Those rows are read over the code ranges that the trim uses, keeping the worst. The integral
       pump is a cell of its own, cpump_int, whose switches, cancellation devices and bits' series
       switches are an eighth of the proportional pump's, so that their charge falls with its current.
     - pump and pfd bench rows, every corner, over integral codes 3 to 12 and proportional codes
       10 to 21; model.icode and model.pcode printed for every N; rows loop_offset and
       lock_every_corner (loop bench)
   * - 32
     - Off-bit leakage reached the operating codes: at ss_125c source and sink differed by 2.7 to
       5.2% at codes 7 and 10, because disabled bits were turned off with their drains still on the
       output path.
     - serious
     - Each off bit's drain is steered away from the output.
     - row pump_source_sink (pump bench, every corner); row loop_offset
   * - 33
     - The integral trim's test swing straddled the change of Kvi at vcm: on a map with 5.6 GHz/V
       below vcm and 2.0 above, a lock 8.3 mV below vcm read 4.64 GHz/V and set omega_n squared
       27.6% high.
     - moderate
     - The two integral counts are taken at the locked vint and after moving vint further from vcm
       on the lock's own side. The ring tables hold points close around vcm.
     - logic bench cases map_kink_below and map_kink_above; rows trim_omega_n2 (model bench)
   * - 34
     - The dummy amplifier's stability was never checked: 40 to 42 degrees of phase margin at
       ff_m40c with dn on and the output at vhi, and a 15 fF Miller capacitor with no nulling
       resistor.
     - moderate
     - A nulling resistor, and a row of phase margin over the codes in use, every steering state and
       both ends of the window.
     - row pump_dummy_phase_margin (pump bench, every corner)
   * - 35
     - The dummy offset row could not see mismatch: 3.5 mV on one mirror load moved the dummy by about
       3 mV against a 1 mV row that read 0.25 to 0.46 mV with no mismatch.
     - moderate
     - Larger loads and pair, and the row read over fixed mismatch seeds.
     - row pump_dummy_offset over eight fixed seeds (pump bench, every corner)
   * - 36
     - The PFD's balance was set at the wrong place: the complement read at vdd/2, a cancel device
       1.5 times its switch used as an offset trim, a gain read over 2 ps, and a reset NAND whose delay
       depended on which input arrived last.
     - moderate
     - Cancel devices at half their switch, equal gate loads, the complement read as the overlap of
       the branch currents, the gain as a least-squares slope and a symmetric reset gate.
     - pfd bench rows (every corner); row loop_offset
   * - 37
     - The lock detector declared lock on a steady error below about 470 ppm and lost it later.
     - minor
     - Lock also requires no net drift between the first and last of its 16 windows.
     - logic bench cases lock_fast_2mhz and lock_slow_2mhz
   * - 38
     - The logic bench's corner cases took their expected outcome from the RTL's own counts, and the
       plant set vint at once on a hold change with no leakage while the PFD was off.
     - minor
     - Expected outcomes from the model's trim on the same map; a plant with the hold's time constant
       and the measured leakage.
     - logic bench cases search_* at each corner and N, trim_* and steep_*; hand-written maps with
       the hold's time constant and the idle current at ss_125c
   * - 39
     - Documents disagreed with the code: the integral trim's code, the pump bench at ff_m40c, the
       static offset called a mean, the trim's targets copied as constants, and a divider limit that
       was the end of a sweep.
     - minor
     - Each now agrees with the code; the dividers are counted on the ring at the top band.
     - reading of README, signoff/pending and doc/design_notes.rst against the code; model.divider
       figures
   * - 40
     - The ring stage's pull-up is at the minimum length and the header's bias gives no supply
       rejection; neither is weighed by a noise figure.
     - minor
     - Weigh both in the jitter budget, which is not built yet.
     - jitter (signoff/pending)
   * - 41
     - The integral trim with a 7.5 mV swing over 4096 cycles gives about 17 counts of difference at
       N = 18, so resolution alone takes about 20% of the 25% budget.
     - serious
     - Integral counts over 16384 cycles with a swing of about 15 mV.
     - rows trim_omega_n2 (model bench); logic bench cases trim_tt_25c, trim_ss_125c and
       trim_ff_m40c
   * - 42
     - A swing centred on the locked vint still straddles vcm for about 30% of targets.
     - serious
     - Count at the locked vint and after moving vint further from vcm on the lock's own side.
     - logic bench cases map_kink_below and map_kink_above (locks 5 mV below and above vcm)
   * - 43
     - Measuring the blocks again in the loop bench and holding the PFD off for 20 ns would take CI
       over its CPU budget.
     - moderate
     - The loop bench measures only the bands its trim visits, runs its block runs side by side, the
       timing run is dropped, and the PFD bench runs at a 2 ps step.
     - .ci/run's printed wall and CPU time
   * - 44
     - The vcm buffer passed its reference ladder's noise to vprop, about 37 times R's 4kTR at
       1 MHz, most of the loop's estimated jitter.
     - moderate
     - The buffer's reference is filtered well below the loop bandwidth and its input pair sized for
       noise. The sequencer's first count waits for that filter after power-up.
     - rows lpf_vcm_noise and lpf_ref_settle (lpf bench, every corner)
   * - 45
     - The settling run at its 5 ps step was not converged: the default charge tolerance exceeds the
       charge of a femtofarad node, and the run drifted 1.5 ps from a 2 ps run in 20 cycles.
     - moderate
     - The settling and ten-cycle runs carry a charge tolerance of 1e-17 C. The settling run at 5 ps
       lands within 0.084 ps of the same deck at 2 ps. The ten-cycle run stays at 2 ps, because at
       5 ps its transistor ring runs at 6.3963 GHz against 6.4011 GHz and its error moves 10 ps.
     - make step-check at tt_25c, recorded in doc/design_notes.rst
   * - 46
     - At ss_m40c the window monitor cannot report vint below its window. The low comparator's nmos
       pair sits at a Vgs near vlo (0.2185 V), where a 2-fin nmos_lvt carries about 0.1 uA, so the
       latch nodes reach only 0.49 and 0.64 V by the end of evaluation with vint 20 and 150 mV below
       vlo, and loss of lock through vint_low is never declared.
     - serious
     - The low comparator is a StrongARM with a pmos input pair, a pmos tail switched by a local clock
       inverter, nmos resets, two inverters on each latch node and a nor latch. The high comparator
       keeps its nmos pair.
     - rows lpf_vmon_low_flag and lpf_vmon_high_flag (lpf bench, every corner: vint 150 mV past each
       threshold and back); lpf bench at ss_m40c and the other crossings, doc/crossings.rst
   * - 47
     - The integral pump's switched source node carried 7.3 fF, nearly all of it a cascode sized for
       the proportional pump, so 5.2 aC per mV of dummy offset reached the output every cycle at code
       3. The worst seed's 5.69 mV gives about 29 aC, a static offset near 7 ps and a spur near
       -50 dBc.
     - serious
     - The integral pump's cascodes and the replicas that bias them are sized at its own density, an
       eighth, with a taller vcasn diode for the DACs' headroom. The pump bench reads the net charge of
       a reset-only cycle over the fixed seeds at the codes in use.
     - row pump_reset_offset (pump bench, every corner, 8 seeds); pump_dummy_offset stays in
       signoff/pending. The spur bench runs without mismatch, so no spur at the worst seed is run.
   * - 48
     - The PFD's balancing capacitors were sized when both pumps were cpump cells, so with cpump_int
       upb and dn carried 0.6 to 0.7 fF too much, a skew that does not follow the code (13.3 ps at
       ff_m40c_p12).
     - moderate
     - The PFD drives the integral pump from its own final up, upb, dn and dnb drivers fed from up_n and
       dn_n, and dummy gates with a real bias point replace the balancing capacitors.
     - pfd rows (pfd bench, every corner); pfd_pulse_difference, pfd_complement and pfd_gain_max stay in
       signoff/pending with five attempts recorded
   * - 49
     - The bandwidth was signed with the PFD's least-squares slope over +-10 ps (1.07 to 1.16), while
       near the lock point the proportional pump's slope reaches 1.36 at code 10, which would move the
       bandwidth towards 10 MHz at ff_m40c.
     - serious
     - The PFD and model benches measure each pump's slope over +-3 ps about the lock's static offset.
       The model signs bandwidth, peaking, trim errors and jitter with it and the settling with the
       least-squares slope, and the trim's targets carry the nominal local gains (1.17 and 1.21).
     - rows bandwidth, peaking, jitter, trim_kprop and trim_omega_n2 (model bench, every corner and N);
       pfd.gain_local (pfd bench); known-answer tests of the local slope in tests/test_pfd.py
   * - 50
     - loop.offset_ps was read on a tail that still moved. The settling judgement accepted 1 ps of
       slope over 32 held cycles, while the integral tail's time constant is 30 to 50 cycles.
     - moderate
     - The offset is the median of a tail held within 0.25 ps, or else the end value of one exponential
       decay fitted to the settled tail, within 1.5 ps of the last error.
     - row loop_offset (loop bench, every corner); synthetic tails in tests/test_loop.py
   * - 51
     - The ten-cycle run did not start in lock. Its warm cycles drifted by +1.3, +3 and +0.6 ps a
       cycle, so loop.proportional_ratio read 1.34, 1.31 and 1.19 largely from the drift.
     - moderate
     - The run stops four cycles after enable and places the reference's remaining edges at fb's period
       measured after enable, and the model of the comparison starts from the trim's locked vint.
     - rows loop_proportional_ratio and loop_integral_ratio (loop bench, every corner); relock tests in
       tests/test_loop.py
   * - 52
     - reference_spur was not judged in CI, and its figures predated the pumps' sink trim loops. Its
       lock run started with uic, so vint sat 0.46 mV off and the phase drifted.
     - serious
     - The spur bench is in CI's configuration. Its lock run and the settling run start from a computed
       operating point (no uic), the error is judged from cycle 64 once it has held within 0.25 ps, and
       24 cycles are recorded.
     - reference_spur (spur bench, every corner, in CI)
   * - 53
     - The header bias vbp, common to the three ring headers, was left out of the jitter estimate
       (about 0.185 ps alone at tt_25c).
     - minor
     - vbp is a noise source of its own, through the ring's gain to vbp, and the node-noise runs hold it
       so that it is counted once.
     - row jitter, model.rj_ps (model bench, every corner); tests/test_noise_bench.py
   * - 54
     - At ss_m40c the ring reaches only 0.77 band step above vcm (0.87 in the bands in use). No
       frequency is uncovered, but the upward room after lock is 0.37 step, and a slow ring that warms
       trips vint_high and relocks.
     - minor
     - None yet. More vint varactor or hold taps that track vdd less a threshold would move every band
       at every corner, and the case stays listed with its analysis.
     - ring bench at ss_m40c (make crossings, doc/crossings.rst); crossings_ring in signoff/pending. The
       model case of a lock followed by a warm drift is not built.
   * - 55
     - The sink trim amplifier kept 12 mV across its four-device tail at ss_m40c with out at vhi.
     - minor
     - The trim amplifier's pmos pair is 64 fins in both pumps, because the pair's gate-source voltage
       and not the tail took the room. A shorter stack and one longer tail device were simulated and
       barely changed the tail's current.
     - DC sweeps of the bias and both pumps at ss_m40c (doc/design_notes.rst); the pump bench at ss_m40c
       is not run to its end, crossings_pump in signoff/pending
   * - 56
     - CI took 69 minutes of wall time and 453 CPU minutes without the spur bench. Benches started in
       row order on 8 slots, the model bench's PFD-gain runs at ff_m40c stalled at 2 ps before their
       1 ps retry, and the edge decks retried too.
     - moderate
     - Every bench run starts at once (signoff -j 40) with the loop and spur benches at normal priority
       and the rest at nice 19, decks that stall start with the options that carry them, each PFD-gain
       offset is read once, the model bench measures only the bands its trim needs, the ring bench
       with doubled wires runs only its band table, and two faults run at one corner. At ff_m40c every
       deck starts with the options and step that carried it there, each ngspice and Icarus run is
       limited by its CPU time and not by the wall clock, the lpf bench runs its monitor decks beside
       the filter's and the router takes a thread a core. Every run takes one slot a core, with the loop,
       spur and model benches' runs taking free slots first, and a batch deck that the loop, spur and
       model benches share runs once. vmon's latches start resolved, and the settling and
       lock runs start with gear at 10 ps at every corner (make step-check). The fractional divider's
       runs, for the spread-spectrum mode, run outside CI (make ssc-divider). CI ends within its 120
       minutes (5883 s on a clean clone of 42c4312) and stays over its budget.
     - .ci/run's printed wall and CPU time; ci_time in signoff/pending
   * - 57
     - Smaller points of the model: Kvp taken at vcm rather than the locked vint, pump noise not
       divided by the PFD's gain, a fixed 40 ps on-time against 22 to 51 ps measured, the bandwidth
       centred at 7.3 to 7.7 MHz, and two pump netlists alike but for 34 device sizes.
     - minor
     - Kvp is taken at the locked vint, the on-time from the PFD's pulse run and the pumps' noise through
       the PFD's local gain, and the targets carry the local gains. The bandwidth still centres near
       7.6 MHz, because the sampled loop exactly on its targets gives 7.5 to 7.8 MHz. The two pump
       cells are not merged, since their vcasn diodes now differ in structure.
     - row jitter and the model rows (model bench, every corner); tests/test_noise_bench.py and
       tests/test_model.py
   * - 58
     - Six phases T0/6 apart cover only half of the divide-by-2's 2 T0 period, so a one-way selector
       wraps from the last phase to the first with a jump of 182 ps instead of 26 ps, every 12.5 cycles
       at full spread: N's mean off by 0.08 and a 156 ps sawtooth at 32 MHz on fb.
     - serious
     - Six positions T0/3 apart over the whole divide-by-2 period, from the flops' true and complement
       outputs, in a circular selector (spice/retime.sp, spice/phase_select.sp).
     - rows ssc_phase_order and ssc_miscounted (fraction bench, make ssc-divider, outside CI: the
       selector past a whole turn both ways, every fb period against N + k/3); the top does not hold
       the selector yet (ssc_top in signoff/pending)
   * - 59
     - No base modulus lets the selector move one way only: with M = 8 the modulator's output runs
       from -2 to +1 steps, and 25 to 49% of cycles need a backward move.
     - serious
     - A selector that moves both ways, -2 as two single moves at two slots after fb's rise, each enable
       changing only while its own phase is low.
     - logic bench case ssc_step_range (every code from -2 to +1 over a whole profile at N 14 and 18);
       fraction bench with four periods of -2 and seven of +1 (row ssc_miscounted, make ssc-divider)
   * - 60
     - Steps of T0/6 alternate rising and falling edges, whose spacing carries each node's duty error:
       +-5.8 ps at the buffer's 46.3% gives -27 dBc and 1.9 ps of jitter, and the modulator's
       quantisation is deterministic and may not be reported as random jitter.
     - serious
     - Rising edges only (step T0/3). The step-error limit, 0.10 ps, comes from the spur row through the
       model over the 20 three-long, three-short step patterns, and the modulator's share is reported as
       deterministic jitter. The model also needed a four-bit dither against idle tones.
     - rows ssc_spur, ssc_jitter and ssc_step_limit (model bench, every corner and N, the ring's
       mismatch seeds); row ssc_step_error (fraction bench, make ssc-divider, unmet); tests/test_ssc.py
   * - 61
     - Retiming every phase from one divide-by-2 puts one flop's sampling edge within T0/12 (11 to 13
       ps) of the data's transition at every corner, so which phase comes out a whole T0 late depends
       on corner and temperature.
     - serious
     - A retiming chain in which each flop samples the one before two ring phases later, with 2T0/3 less
       the flop's delay of setup and T0/3 more of hold.
     - rows ssc_setup_margin, ssc_hold_margin and ssc_phase_order (fraction bench, make ssc-divider,
       every corner, three mismatch seeds at N 16)
   * - 62
     - A settling run with the modulator's sequence on fb sees up to +-26 ps (10.6 ps rms) at the PFD,
       so the 2 ps settling criterion fails, and modulated settling decks at every corner would add 75
       to 120 CPU minutes.
     - serious
     - Not built. The plan's fix: the integer settling run keeps signing the settling rows, and one
       modulated run at tt_25c from the settled state is compared with the model's time-stepped loop
       on the same sequence (model/ssc_loop.py gives the model's side).
     - None yet: ssc_modulated_run in signoff/pending. Planned: the loop bench at tt_25c.
   * - 63
     - Calibrated cold then warmed, at every corner, or supply drooping after calibration: vint leaves
       vlo to vhi and the loop relocks (about 79100 cycles).
     - minor
     - None: no row names a hold range; the datasheet states the effect.
     - No test.
