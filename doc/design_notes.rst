Design notes
============

Each entry is a failure met while the first transistor loop was built, with its cause and the fix.
Figures are from the schematic at tt_25c unless another corner is named.

Oscillator
----------

Tuning above vcm nearly absent
   The NMOS varactor (gate on the stage output, source and drain on vint) inverts only while the
   output is more than about 0.27 V above vint. A weak pull-up left the output at 0.63 V, so the band
   tuned 237 MHz below vcm and 42 MHz above it. The pull-up was made three times the pull-down with a
   wide header, so the output reaches vdd, and the varactor was sized for reach.

Unequal band steps
   Rounding the finger count made bit 0 16 fins where 19 were meant. Every bit now uses the same fins a
   finger, with nf in binary multiples.

Reach lost to the starve
   With vbp at 0.25 V the header limited the swing and the smallest reach fell to 0.92 step. The header
   bias was set for vbp near 0.12 V.

Operating point of several rings
   Three rings in one deck did not converge from an operating point held by .ic, even with gmin and
   source stepping. The ring bench runs one ring a deck, steps vint and vprop through a staircase and
   starts from the DC point with a 20 ps current kick on the ring's output.

Reach short at ff_m40c
   Band 24 reached 0.96 step. The vint varactor went from 1260 to 1500 fins, which gives 1.14 steps,
   at the cost of Kvi near 3.6 GHz/V (against about 2 in the plan) and a top margin at ss_125c of 2.35
   steps. The trim takes the measured gains, so the loop holds its bandwidth.

Charge pump and bias
--------------------

Source current low at ss_125c
   Series enable switches (36 mV) and small steering switches (67 mV) left the DAC 77 mV, and the
   current fell 18% at vdd - 0.18 V. Bits are now switched at the gate of their mirror, with larger
   steering switches.

Sink 6% above source
   The copy mirror that biases the sink saw a larger drain voltage than the source diode. A level-shift
   device gives both the same drain voltage, and the mismatch fell to 1.65%.

Bias start-up never released
   The start-up pull-up beat its sense device and drew 30 to 100 uA extra. It is now gated from the
   mirror gate with a 4 uA sense stack, and the start node sits at 12 mV.

Off-bit leakage at 125 C
   About 1 uA leaks from the 30 off units at ss_125c, which swamps the 1.2 uA integral unit at code 1
   (DAC error 97% at low codes). This is not fixed. The operating codes are 8 to 17, where the error is
   small, but the integral trim at code 4 will see it.

Supply ramp at ff_m40c
   The pump bench starts from zero with a supply ramp, because no operating point converges at
   ff_m40c, and the ramp stalls near 0.48 V. This is not fixed, so the pump bench has no ff_m40c figures.

Filter, vcm buffer and monitor
------------------------------

vcm buffer output resistance
   A plain two-stage amplifier gave 11.8 Ohm at tt and 20 to 33 Ohm at ss_125c, where its PMOS output
   pushed the mirror load into triode. Input cascodes, stacked long load devices and an NMOS output
   stage give 3.8 Ohm at tt and 12.6 Ohm at ss_125c.

Comparator offset that followed the last decision
   The set-reset latch loaded the two latch nodes unequally, so vmon showed several millivolts of
   offset. An inverter on each latch node now isolates them.

Floating vint at ff_m40c
   With hold released, vint joins the rest of the circuit only through off switches, and at -40 C their
   leakage is too small to give an operating point. DC decks hold vint on a tap, and the loop decks set
   vint by .ic.

Timestep too small at clock edges
   Kit inverters driving the hold pins, and two breakpoints a rounding error apart, stalled ngspice at a
   5 ps maximum step. The hold pins are driven through 1 kOhm, and the vmon deck uses a 2 ps step.

Buffer duty read before the coupling settled
   The coupling time constant was 5 ns and the first reading was taken at 6 ns. Readings now start at
   30 ns, and the feedback resistor went from 100 kOhm to 40 kOhm.

PFD and dividers
----------------

Nine-NAND PFD that never armed
   The nine-NAND form first written does not arm when traced by hand. The PFD is two NAND D flip-flops
   with D tied high and a shared NAND reset.

Reset pulse too wide
   The first cut with two delay inverters gave 57 ps. Upsizing the reset, enable and output gates
   gives 39 ps at tt. At ss_125c it is 53.6 ps, because gate delay spreads 1.77 times between ff_m40c and
   ss_125c while the 30 to 50 ps window allows 1.67. tt was kept near 40 ps.

Operating point of the TSPC nodes
   The dynamic nodes give no operating point, so the divider bench starts from power-up with every node
   at 0, which also shows that div789 corrects itself from that state.

Timestep too small at 3 ps
   Inverter chains stalled ngspice at a maximum step of 3 ps or more, with trap or gear. The divider and
   PFD benches cap the step at 2 ps.

Benches and loop
----------------

Figures not read
   signoff prefixes the bench name itself, so a bench that prints ring.fmax_ghz gives no figure. Every
   bench prints bare names.

No operating point for the whole top
   The analog top gives no operating point, with or without .ic on the ring and with rshunt, because of
   the TSPC dividers' dynamic nodes. The transistor runs start from zero with the supply ramped over
   1 ns and the PFD held off for about 16 ns.

vprop dragged down at start-up
   Started from zero, the filter's vcm tap (2 pF fed by a ladder of some 40 kOhm) took far longer than
   the run to charge, so vcm and vprop sat near 0.2 V and the ring ran at 5.91 GHz against 6.40 GHz
   expected. The loop bench now solves the operating point of the PFD, pumps, bias, filter and monitor
   on their own, which converges at tt_25c and ss_125c, and starts the whole top from those node
   voltages. The ring then ran at 6.386 GHz with the preset from the ring bench.

Wrong sign of the integral correction with a small error
   Started in lock with the reference 20 ps early, vint fell by 0.33 mV over ten cycles where the
   error called for a rise of about 0.07 mV. Right after the PFD is enabled, each pump cycle moves vint
   by up to -0.18 mV, falling off over the following cycles, which is larger than the correction of a
   20 ps error. The ten-cycle run now has six cycles in lock first and then steps the reference 60 ps
   early. The correction is vint's change over the ten cycles after the step less its drift over the
   last warm cycles (1.87 mV against a drift of -0.17 mV a cycle at tt_25c). The size of this switching
   disturbance is not explained yet and is listed in signoff/pending.

No operating point at ff_m40c
   At ff_m40c the pumps and bias give no operating point, with gmin and source stepping and with rshunt,
   as in the pump bench. The loop bench stops there, so the loop rows at ff_m40c stand in
   signoff/pending.

Static phase offset at ss_125c
   In the CI run the settling run locked at every corner it reached, but at ss_125c it held a static
   phase offset of -13.1 ps (fb early), against -5.1 ps at tt_25c, so the largest error over its last
   32 cycles is 13.7 ps against the 10 ps row. Where the offset comes from (pump up and down mismatch,
   switching charge, or the leakage of the off DAC bits at 125 C) is not separated yet. The row stands
   in signoff/pending.

Settling run too slow at a 2 ps step
   The settling run holds about 590 BSIM-CMG devices, most of them in the two pumps, and costs about
   12 ms a step. At a 2 ps step 100 ns took 555 s of CPU. With kit inverters removed from the reference
   and fb paths (each now 1 kOhm from its source), a 5 ps step runs, and 100 ns took 259 s. Steps of 10 and
   20 ps stalled at the first edges, with trap, gear or 100 iterations a step.

Repairs after the first loop's review
-------------------------------------

These entries come from the work on the review's rows 9 to 24. Each names the run that gave its
figures. Runs are `signoff sim` of one bench at one corner on the schematic, except where the model
is named.

Bias start-up at ff_m40c
   With its enable driven through 1 kOhm, the old bias alone gave NaN on every node at ff_m40c.
   Removing every start-up device made it converge, but removing any one of them did not. The start
   node is now pulled up by 400 kOhm through an enable switch, and the 4 uA sense stack pulls it low
   once nbias runs. The operating point converges at every corner with the start node at 15 to 22 mV
   and iref_p at 42.7, 32.5 and 25.8 uA (ff_m40c, tt_25c, ss_125c). In the supply ramp the start node
   peaks at 0.66 to 0.74 V and is released by 20 ns. Without the kick device a tt_25c ramp ends with
   nbias at 3.8 mV and 3.9 nA, so the start path is what lifts the reference (pump bench).

Operating point of the bias and both pumps at ff_m40c
   It ends in NaN after source stepping, with the old pump and the new one alike. It converges at
   every corner and static state with `.option vntol=1e-5` and gminsteps=0, which is the one numerical
   aid that remains. The pump, PFD and loop benches set it. No gmin, rshunt or .nodeset is used. One
   deck with three copies of the bias and both pumps hung at ff_m40c, so the pump bench runs each
   static state in its own deck.

Cascode bias that latched
   In the first ff_m40c supply ramp the proportional pump latched with iref at 0 V and drew 1.2 mA,
   because vcasp was made from a sink on the pump's own nbias while nbias passed through a vcasp
   cascode. The vcasp sink now mirrors the vcasn diode, which is fed from iref, and the ramp settles to
   the operating point.

DAC headroom behind the cascode
   Behind a fixed cascode gate the DAC's drain voltage falls as the code rises. With a one-fin vcasn
   diode the integral sink DAC had 47 mV at code 31 and a DAC error of 9.4%. A vcasn diode of three
   stacked fins gives 0.117 V (tt_25c), 0.142 V (ss_125c) and 0.102 V (ff_m40c), and the error falls to
   3.4% at tt_25c. At ss_125c the proportional cascodes are then left about 30 mV from triode at code
   17.

Dummy offset above 1 mV
   The dummy amplifier is now two complementary five-transistor stages whose tails follow the code,
   so each carries about half the code current. The worst idle offset over vcm +- 0.12 V is 2.84 mV at
   tt_25c, 5.28 mV at ss_125c and 1.78 mV at ff_m40c, against 1 mV. At ss_125c the proportional offset
   follows the idle source minus sink current at about 1.4 mV per uA, and the source falls 3.6 uA short
   at 0.46 V, so it is set by the source half's compliance. A stacked 256-fin input pair brings the
   integral offset near 1.5 mV and leaves the proportional one unchanged, and tails at full scale did
   no better. The charge that reaches vint is small: the integral pump's reset-only cycle leaves
   -0.010, +0.0145 and -0.032 fC (tt_25c, ss_125c, ff_m40c), 0.5 to 1.2 ps of static offset. The row
   stays in signoff/pending.

Two-stage dummy amplifier
   A five-transistor follower holds its output to about 1/gm of its pair whatever its load, so at
   ss_125c the proportional offset followed the idle source minus sink current at 1.4 mV per uA, and the
   integral one swung from +2.06 to -1.92 mV over the window with 0.1 uA of mismatch. The dummy is now
   held by a two-stage amplifier: a 192-fin nmos pair on a quarter of the code current into a pmos
   mirror, which drives a 256-fin pmos source against an nmos sink of twice the code current, with
   15 fF of Miller compensation and no capacitor on the dummy node. The offset is 0.315, 0.457 and
   0.246 mV (tt_25c, ss_125c, ff_m40c), and the dummy is back within 1 mV 0.95 ns (integral) and
   0.15 ns (proportional) after a 625 ps pulse at ss_125c. pump.after_pulse_fc falls to 0.0147 fC at
   most, and the pumps draw 0.48 mW against 0.31 mW at tt_25c (pump bench). A 512-fin pair with 0.2 pF
   on the dummy rang in the integral pump (0.115 fC after the pulse at ss_125c), and a slow nulling
   amplifier beside the old followers reached only 0.98 and 1.94 mV there. The amplifier's tails hang
   on the sink bits' gates, so it is off while cal_up holds those bits off. Its recovery after a
   calibration pulse was not simulated.

Integral DAC at low codes at ss_125c
   Off-bit leakage still makes code 1 read 97.6% high at ss_125c, because disabled bits are turned
   off rather than steered into the dummy. The integral trim now runs at the default operating code,
   about the locked vint, so the leakage stays out of the trim ratio. The DAC error stays in
   signoff/pending.

Proportional gain that curves at vcm
   For band 14 at tt_25c the secants of Kvp over 0.1 V steps from vcm - 0.2 V to vcm + 0.2 V are 4.54,
   3.92, 2.10 and 0.30 GHz/V. With five vprop points the model's slope at vcm was 2.74 GHz/V while the
   trim's counts at +-49 mV saw 3.09 GHz/V, so the model read Kprop 12 to 13% low and the bandwidth
   6.8 to 6.9 MHz. With points 25 mV apart near vcm the slope is 3.19 GHz/V against a secant of
   3.16 GHz/V, the Kprop error falls to 2 to 3% and the bandwidth rises to 7.7 to 7.8 MHz (model bench).

Integral trim on a curved Kvi
   The integral trim's +-17 mV test swing sees a secant of Kvi, which with rounding gives omega_n
   squared errors of up to +11.6% (tt_25c, N = 18, an earlier run) and +8.0% and -7.4% at ff_m40c, all
   inside the +-25% budget (model bench).

Lost fb edge in the model plant
   When a crossing fell exactly on the end of a plant step with no control change, rounding put its
   time one unit in the last place past the step, and the edge was dropped. A locked loop lands its
   crossing on the step's end, so the logic bench's counted phase slipped one count every seven
   windows and twelve cases never locked. The crossing time is now clipped to the step, and the plant
   runs 20000 locked cycles without a slip.

vcm moved by a hold change
   With the buffer's reference on the hold ladder's cm tap, moving vint from vhi to that tap moves vcm
   by 85.9, 78.3 and 93.9 mV at its peak (tt_25c, ss_125c, ff_m40c). With the buffer's own reference
   ladder the peak is a few microvolts. With the lower hold ladder the 3 us wait alone keeps the
   3 us reading under 1 mV even with the shared reference, so the peak (lpf.vcm_hold_peak_mv) is the
   row that tells the two apart, and the planted fault lpf_shared_reference aims at it (lpf bench).

Steering loads smaller than estimated
   The loaded PFD bench measures 3.8 fF on up and upb and 2.8 fF on dn and dnb at tt_25c, about
   0.029 fF a switch fin over the 128 and 96 fins of both pumps, against the 9.6 and 7.3 fF that the
   review estimated. With 12-fin and 9-fin output inverters the slowest loaded edge is 7.6 ps at
   tt_25c and 11.1 ps at ss_125c (pfd bench).

Ringing of an ideal source on a capacitive node
   With each pump output held directly by a source, trapezoidal ringing of +-7 uA alternated every
   step and moved the integral pump's pulse widths by +-1.5 ps from cycle to cycle. The outputs are
   now held through 100 Ohm, and aligned cycles repeat to 0.1 ps (pfd bench).

Integral pulse mismatch from the pump's switching charge
   Fitting width plus charge over current across the two pumps splits the loaded pulses into a
   timing part (up 37.2 ps, dn 33.3 ps) and a charge part (-0.15 fC on up, +0.076 fC on dn) at
   tt_25c. The charge is worth -7.7 and +3.9 ps at the integral pump's 19.5 uA but only -1.1 and
   +0.5 ps at the proportional pump's 140 uA, so the two pumps' differences have opposite signs and no
   skew of the PFD zeroes both. The integral difference (6.5 to 7.7 ps) stays in signoff/pending.

Reset against corners
   A one-fin pull-up in the reset enable lengthened the tt_25c reset from 35.6 to 40.9 ps, which
   would put ss_125c near 57 ps, so it was not kept. The loaded reset spreads 1.8 to 1 between
   ss_125c (49.3 ps) and ff_m40c (27.2 ps). At ff_m40c the integral sink reaches about 20 of its
   25.9 uA before the reset ends, and the gain from phase error to charge still stays at 0.99, so
   there is no dead zone (pfd bench).

Duty offset of the correction amplifier
   At ff and 125 C with 0.665 V the correction loop held 49.34%, because the sense side's drain sat
   about 170 mV above the output node and left the sensed mean 5.3 mV below vdd/2. A 60 kOhm shift
   resistor brings the two drains within about 5 mV. The rest came from the output's rise reaching vdd
   more slowly than its fall, and a 17-fin output pull-up gives 50.01, 50.15 and 49.94% at tt_25c,
   ss_125c and ff_m40c (ring bench). A scratch check with a 10 mV over root-fins threshold offset on
   every device of the buffer, the ring stages and the ring bias gave 49.75 to 50.85% over 20 seeds a
   corner with the buffer before its last resize. This is not the duty bench, which is not built.

Supply sensitivity that a fixed header bias does not remove
   Kvdd is 3.96, 5.02 and 1.52 GHz/V at tt_25c, ss_125c and ff_m40c (ring bench). A scratch run
   with the header's bias current held fixed lowered it only to 3.80 and 4.82 GHz/V, because the
   lightly starved ring follows its own supply. A regulated ring supply would remove it.

Operating point ignored by the transient start
   The loop's operating point now holds vint and vprop with sources, and dummy less out is -0.08 and
   -0.35 mV there at tt_25c. The transistor runs start with uic, and ngspice refuses .ic on the
   devices' internal nodes, so those start at 0 V. After the supply ramp dummy less out is -143 and
   -257 mV, and -82 and -1.6 mV at PFD enable. A start without uic finds no operating point, with or
   without the ramp and with rshunt. vint still moves -59, -21, -20, -25 and -30 uV over the warm
   cycles, against -236 to -81 uV before, which likely explains integral ratios of 0.86 rather than
   1 (loop bench, ten-cycle run).

Larger step in the settling run
   At tt_25c a 10 ps step stopped at 72.8 ps with trouble at node ref, with tmax 10 ps the same, and
   a 7.5 ps step stalled at the first reference edge. The settling run keeps its 5 ps step, and
   stops once the error has settled and held for 32 cycles, after 224 to 288 cycles instead of a
   fixed 288 (loop bench).

PFD drivers for the cancellation load, and the offset's second attempt
   The PFD's up output carries 9.0 fF (the idle and cancellation gates of both pumps) against 3.8 fF
   on upb, so its output inverter is now 16 pmos and 18 nmos fins. The steering devices' sources sit
   near vint, so each pair hands its current over near a rail rather than at vdd/2, and the integral
   pump's net charge a cycle follows the edge shapes of upb and dnb. With ideal 20 ps ramps the pumps
   balance within 0.02 fC at tt_25c, and with the PFD's 5 ps upb edges they took about 0.06 fC a cycle
   the dn way. The upb inverter is now 8 pmos and 6 nmos fins and the dnb inverter 7 and 7, which slows
   those edges to 7 to 9 ps at tt_25c. With the two-stage dummy amplifier the CI run gives static
   offsets of +5.01, -1.13 and +1.73 ps and lock errors of 5.55, 1.38 and 2.52 ps at tt_25c, ss_125c and
   ff_m40c, against +9.47 ps and 9.76 ps at tt_25c before (loop bench). At ss_125c up's
   slowest edge falls from 16.1 to 14.1 ps and the up and upb width error from 6.48 to 5.6 ps, still
   above its 5 ps row, and at ff_m40c the integral pump's largest gain slope rises to 1.310 against 1.3
   (pfd bench). Stronger up drive (22 to 28 pmos fins) took the offset to +3.85 ps but the largest gain
   slope to 1.33 and 1.35 at tt_25c and ff_m40c. Fourteen and sixteen fins gave 1.296 at ff_m40c but left
   up's edge at 14.97 ps and the width error at 6.38 ps at ss_125c. A 9-fin upb pmos met every row at
   tt_25c and ss_125c, but its pfd deck found no operating point at ff_m40c. The offset spreads by about
   6 ps between tt_25c and ss_125c, of which about 3.4 ps comes from the pumps alone (off-bit leakage of
   the source DAC and the dummy at 125 C), so one PFD sizing cannot hold both corners within 3 ps.

Settling run at ff_m40c
   At ff_m40c the settling deck finds no operating point, so it starts from the held operating
   point's node voltages with uic. Every run there with a 5 ps maximum step then stopped within 20 ns
   with a timestep too small, always at an fb or reference edge. Neither trap nor gear, 100 iterations
   a step, vntol at its default, KLU, 1 Ohm to 3 kOhm in the clock paths nor the monitor's removal
   changed that. With fb from a PWL source instead of the behavioural divider the PFD alone ran. The
   behavioural fb has no breakpoints, and the default chgtol of 10 fC leaves femtofarad nodes without
   truncation-error control, so a 5 ps step can cross a whole fb edge. A 4 ps step also stopped, and a
   3 ps step runs, as does 5 ps with chgtol at 1e-17 C at the same CPU time (132 and 135 s for the first
   60 ns). The bench now falls back from 5 ps to 3 ps and then 2 ps where ngspice stalls. At ff_m40c the
   run settled after 552 ns and held a lock error of 6.70 ps, with a static offset of +6.09 ps, and cost
   2056 s of CPU on a loaded machine (loop bench). With the two-stage dummy and the resized PFD drivers
   it settles after 493 ns to a lock error of 2.52 ps and an offset of +1.73 ps, and the loop bench costs
   2580 CPU s there (CI run), which puts CI over its time budget.

Held operating point at ff_m40c with the two-stage dummy
   With the two-stage dummy amplifier the loop bench's held operating point at ff_m40c ended in NaN
   after source stepping, with singular-matrix warnings at the internal nodes of the charge
   cancellation devices, whose drain and source are both on out. gmin stepping and rshunt did not
   help, and vntol at 100 uV converges. The loop bench repeats that operating point at 100 uV when the
   first try fails. It only sets the transistor runs' initial node voltages, which the runs then
   settle (loop bench, CI run).

Model agreement at ff_m40c
   At ff_m40c the phase response agreed with the model within 13.8% of its peak, but the vint response
   differed by 132% of the model's peak change. The start from rest with uic had left vint 10 mV and
   vprop 18 mV below their presets by the first counted edge, while the model started at the presets,
   so the two loops did not begin with the same frequency error. The model now starts from the run's
   own vint and vprop a quarter period before that edge, which gave 17.2% there with the old dummy
   amplifier (loop bench, CI run on a loaded machine). With the two-stage dummy the uic start leaves the
   dummies 107 and 64 mV from their outputs, vint 9.5 mV and vprop 43 mV low, and the vint response
   differs by 30.7% of the model's peak while the phase response agrees within 10.4% (CI run). The row
   stays in signoff/pending. Where the rest of the difference comes from is not separated yet.

Shorter divider and ring runs
   The loop bench counts the dividers on the transistor ring at both band ends in every mode. Against
   a 1 ps step a 2 ps maximum step gave the same counts at band 0 and tt_25c, moved the ring frequency
   by 0.1% and the divider delay by 0.2 ps, and halved the CPU time (94 to 50 s for one count). The
   loop bench's ring fit and the model bench's ring sweep and detail runs use the same step. On the
   detail runs alone that moved the bandwidth at tt_25c by at most 0.01 MHz, the peaking by 0.003 dB,
   the settling time by 2.5 ns and the omega_n squared error by 0.5 points (model bench). The model
   bench counts six fb periods, as the loop bench does, at the top of its divider sweep. The PFD bench
   keeps 1 ps, because at 2 ps its largest gain slope moved from 1.21 to 1.27 against a limit of 1.3
   (pfd bench, tt_25c). The ring bench keeps 1 ps for the specification's range rows.

Ring operating point at ff_m40c
   With vntol raised to 10 uV in every ring deck, band 17 at ff_m40c found no operating point (trouble
   at the header's supply node), while band 19 with vint at vcm, which the loop bench runs, finds one
   only with it. The ring decks now run without it and repeat with it only after two failures
   (ring bench, CI run).

Static phase offset from the integral pump's switching charge
   With the redesigned pumps and the tapered PFD the settling run at tt_25c held a static offset of
   +19.4 ps (lock error 19.6 ps), because the charge that the steering switches put on out is fixed
   while the integral pump carries only about 10 uA at its code. A device on out driven opposite to
   each switch takes that charge back. Half-size devices gave +14.8 ps, and an up device of 1.5 times
   its switch with a half-size dn device gives +9.47 ps and a lock error of 9.76 ps (loop bench, tt_25c).
   The same change brings the integral pump's loaded pulse difference to 2.39, 0.49 and 3.44 ps at
   tt_25c, ss_125c and ff_m40c (pfd bench). The new device loads up with 9.0 fF against 3.8 fF on upb,
   so up's slowest edge is 16.1 ps at ss_125c and up and upb differ in width by 6.48 ps there. The
   up output inverter is not resized yet, and the 3 ps offset row stays in signoff/pending.

PFD balance, reset gate and gain over the trimmed codes
-------------------------------------------------------

Reset gate that favoured the later input
   The reset NAND stacked q_up above q_dn, so its delay depended on which flop set last and the
   shorter pulse lost time as the phase error changed sign. The gate is now two 2-fin half stacks in
   swapped order.

Unequal loads on the complementary lines
   With the cancellation devices at half their switch, each pump loads up with 96 pmos fins (idle and
   cancellation gates) against 64 on upb, and dnb with 72 nmos fins against 48 on dn. In a scratch deck
   a 32-fin pmos gate with source and drain at 0.35 V took 0.62 fC over a 0.7 V swing and 1.07 fC with
   them at vdd, and a 24-fin nmos gate 0.45 and 0.77 fC. Dummy gates of 36 pmos fins on upb and 28 nmos
   fins on dn, tied to their rails, left the transient's operating point singular at their thermal
   nodes at ff_m40c with codes 7 and 16, while the same deck without them converged. Capacitors of
   1.7 fF on upb and 1.3 fF on dn now carry that charge, and each pair of output inverters is equal.

Complement read where the pairs do not hand over
   The complement row compared up's high time with upb's low time at vdd/2, which gave 3.3 and 2.3 ps
   at tt_25c with equal 12-fin and 9-fin output inverters (codes 7 and 16). The pmos steering pair
   hands over near the low rail and the nmos pair near the high rail, so in the same run the pairs'
   channel currents showed gaps of 14.8 ps (integral) and 11.4 ps (proportional). The bench now takes
   the width error of each steering pair as the time that its switch to out carries over half the
   pair's current less the time that its idle switch carries under half, from the devices' channel
   currents. Output inverters on up and upb that fall faster than they rise, and on dn and dnb that
   rise faster than they fall, move the crossings toward the handover. With 12 pmos and 18 nmos fins on
   up and upb and 15 and 11 on dn and dnb the gaps fell to 11.6 and 7.1 ps at tt_25c (codes 7 and 16).
   The final 12 and 24, and 20 and 11 fins give the results below.

Least-squares gain
   A single copy of both pumps on the PFD's four outputs, as in the analog top, repeats its net width
   within 0.003 ps from cycle to cycle, so a slope between neighbouring offsets 2 ps apart is resolved
   to about 0.002. The bench sweeps 0, +-2, +-5, +-10, +-20 and +-40 ps with one cycle an offset and
   takes the neighbouring slopes from it, and the least-squares slope over 0, +-5 and +-10 ps, the
   offsets of charge_slopes, which averages two cycles an offset. Before the changes above,
   charge_slopes gave 1.240 (integral) and 1.124 (proportional) at tt_25c with codes 16 and 17.

Integral pump at low codes
   At integral code 3 the pump carries 3.7 uA, and its switching charge outweighs its timing. At
   tt_25c with equal output inverters the up and dn pulses of the integral pump read -4.2 and 69.6 ps,
   its net width at zero phase error -63 ps and its least-squares slope 2.22. At code 7 the pulses read
   18.8 and 46.8 ps. The proportional pump at codes 10 and 16 stays within 3 ps of balance. Skewing
   the output inverters moved the integral difference at code 7 from 28.0 to 40.8 ps, so the PFD's
   edges do not set it. The pump's switching charge at those codes leaves the pulse, difference and
   gain rows of the integral pump unmet.

Maximum step of the PFD bench
   charge_slopes at tt_25c with codes 16 and 17, on the netlists before these changes, gave 1.240 and
   1.124 at a 1 ps maximum step (382 CPU s for 14 cycles) and 1.232 and 1.119 at 2 ps (about 13 CPU s a
   cycle), so the gain moved by less than 0.01. The bench and charge_slopes run at 2 ps. The pulse,
   edge and complement rows were not repeated at 1 ps after the changes.

Corner runs of the PFD bench
   The table lists the bench's figures from the schematic at a 2 ps step, for each pair of codes
   (pfd bench, runs pfd_final_tt_25c and pfd_final_ss_125c). Slopes are the least-squares slope over
   +-10 ps and the smallest and largest neighbouring slopes, and the complement is the worst steering
   pair of both pumps. The ff_m40c rows come from the data files of the first two pairs of codes of
   run pfd_final2_ff_m40c, read with the bench's functions, since that run was stopped before codes 12
   and 21.

   =======  =====  ============================  ============================  ===========  ==========
   Corner   Codes  Integral slope, min, max      Proportional slope, min, max  Int up, dn   Complement
   =======  =====  ============================  ============================  ===========  ==========
   tt_25c   3 10   2.283, 0.693, 3.577           1.136, 0.939, 1.274           -31.9, 94.6  5.74
   tt_25c   7 16   1.507, 0.816, 2.015           1.134, 0.963, 1.261           7.4, 57.8    8.24
   tt_25c   12 21  1.300, 0.869, 1.580           1.129, 0.973, 1.245           19.3, 47.0   13.06
   ss_125c  3 10   2.097, 0.676, 2.735           1.152, 0.921, 1.233           -4.8, 100.5  11.30
   ss_125c  7 16   1.524, 0.816, 1.817           1.145, 0.949, 1.223           22.2, 69.5   17.30
   ss_125c  12 21  1.319, 0.868, 1.492           1.141, 0.963, 1.215           32.6, 58.9   21.38
   ff_m40c  3 10   2.104, 0.474, 3.845           1.109, 0.952, 1.347           -31.3, 83.5  3.52
   ff_m40c  7 16   1.424, 0.736, 2.209           1.109, 0.979, 1.313           2.3, 49.3    5.56
   =======  =====  ============================  ============================  ===========  ==========

   The proportional pump's pulses read 33.3 to 34.4 ps at tt_25c and 47.0 to 48.6 ps at ss_125c, within
   1.7 ps of each other, and its steering pairs' worst width error is 5.8 and 8.0 ps. The reset reads
   29.1 ps at tt_25c and 40.3 ps at ss_125c (34.4 ps at tt_25c with the equal output inverters). The slowest
   edges are 8.1 and 12.1 ps, and the measured pump loads are 5.53 fF on up, 3.82 fF on upb, 2.77 fF on
   dn and 4.05 fF on dnb at tt_25c, so the 1.7 and 1.3 fF capacitors even out each pair. A run takes
   1531 CPU s at tt_25c and 1427 at ss_125c.

Operating point at ff_m40c
   At ff_m40c the transient's operating point of the PFD with both pumps failed at codes 3 and 10 with
   the cancellation devices' thermal nodes singular, with vntol at 10 uV and without it, and converged
   with vntol at 100 uV. The bench and charge_slopes now repeat such a run with those options in turn.
   There the proportional pump's largest neighbouring slope is 1.347 at code 10 and 1.313 at code 16,
   between -2 ps and zero, against 1.3.
