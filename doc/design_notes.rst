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
   (DAC error 97% at low codes). The integral trim later moved to the default icode (8), about the
   locked vint, and the off bits were later steered away from the output, as the notes below say.

Supply ramp at ff_m40c
   The pump bench starts from zero with a supply ramp, because no operating point converges at
   ff_m40c, and the ramp stalls near 0.48 V. The bias start-up was reworked later (see "Operating point
   of the bias and both pumps at ff_m40c"), and the pump bench has given figures at ff_m40c since.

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
   as in the pump bench. The loop bench stopped there at the time. The bias start-up was reworked
   later, and the loop bench has given figures at ff_m40c since.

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
   off rather than steered into the dummy. The integral trim now runs at the default icode (8),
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
   kept 1 ps then, because at 2 ps its largest gain slope, a 2 ps secant, moved from 1.21 to 1.27
   against a limit of 1.3 (pfd bench, tt_25c). It now runs at 2 ps, with the gain read as a
   least-squares slope over cycles averaged at each offset. The ring bench keeps 1 ps for the specification's range rows.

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

vcm reference noise
-------------------

Reference ladder noise on vprop
   With the pumps open, vcm carried 8.87e-16, 1.16e-15 and 7.50e-16 V^2/Hz at 1 MHz (tt_25c, ss_125c,
   ff_m40c), 35.9, 29.2 and 48.6 times 4kTR of R, and vprop 9.11e-16, 1.20e-15 and 7.66e-16 V^2/Hz (the
   lpf bench's noise deck on the earlier netlist, schematic). At tt_25c the reference ladder gave
   6.4e-16 V^2/Hz of it through its 2 pF tap, the buffer's input pair 1.6e-16 and its load devices
   9.2e-17. The buffer now takes vcm from a 2 MOhm and 10 pF filter behind the ladder's tap, a pole near
   7.6 kHz, and each input device has twenty times its former gm (2.53 against 0.129 mS at tt_25c,
   operating point). vcm now carries 1.43e-17, 3.00e-17 and 9.11e-18 V^2/Hz, 0.578, 0.758 and 0.590
   times 4kTR, and vprop 3.90e-17, 6.96e-17 and 2.46e-17 V^2/Hz, the sum of R's 4kTR and vcm's noise
   (lpf bench, schematic).

Filter settling at power-up
   A filter grounded at vss starts from zero and needs about 5.8 time constants to come within 1 mV of
   vcm, so 30 us at ss_125c allows about 3 us at tt_25c, and at ff_m40c the filter would then need about
   66 pF to stay under a fifth of 4kTR. A first version split each filter capacitor between vss and
   vdd, so that the filter started at vdd/2 with the supply. It passed half of any supply ripple to
   vcm up to beyond 10 MHz (0.496 at 1 and 10 MHz against 0.307 and 0.014 before, AC run at tt_25c).
   The filter is now grounded, and a transmission gate driven by the hold decoder's cm select shorts
   its resistor while vint sits on the cm tap, as it does from reset. After a 1 us supply ramp vcm is
   within 1 mV after 6.87, 10.07 and 4.25 us (tt_25c, ss_125c, ff_m40c), well inside the sequencer's
   41 us wait (lpf bench). The fast start relies on the reset's hold code. On another tap the filter
   charges with its own 21 us time constant, which at tt_25c would take some 120 us. During the
   proportional trim the bypass is closed and vcm carries 1.7 times 4kTR at tt_25c, which a count over
   2048 cycles averages out. Opening the bypass at hold release moves vcm by under 1 uV (the lpf bench's
   hold deck at every corner, schematic).

Input pair sized for noise
   The pair's thermal noise reaches vcm unfiltered, and in weak inversion its gm per microamp is close
   to its limit, so only current lowers it. A tail of 96 fins with 128-fin inputs gave 0.81, 1.08 and
   0.76 times 4kTR (tt_25c, ss_125c, ff_m40c, the lpf bench's noise deck on that netlist). The tail is
   now 144 fins (173 uA at tt_25c), each input 192 fins and each load device 72 fins. The filter cell
   draws 233, 180 and 325 uW (tt_25c, ss_125c, ff_m40c) against 119 uW at tt_25c before (lpf bench).

Miller zero of the larger pair
   With twenty times the pair's gm the Miller capacitor went from 0.25 to 4.5 pF to keep the bandwidth,
   which brought its right half-plane zero down to the bandwidth. A 32 uA step into vprop then moved vcm
   by 36.6 mV with 89% overshoot, and pump pulses by 98 mV (the lpf bench's step deck, tt_25c). A series
   resistor moves the zero into the left half-plane. At 500 Ohm the step was 7.34 mV with 4.9%
   overshoot (7.4% at ss_125c). At 1 kOhm it is 4.56 mV with no overshoot, settling to 5% in 15.1 ns,
   and pump pulses move vcm by 7.52 mV, against 7.71 mV, 5.8%, 12.4 ns and 11.07 mV before (lpf bench,
   tt_25c).

Integral trim about the lock, lock drift and the plant's hold
-------------------------------------------------------------

Figures in these entries come from the model on the committed block tables and on the hand-written
maps, and from the logic bench, which runs the RTL in Icarus around the model's plant. Only the
idle current and the hold's time constant come from transistor runs.

Integral test swing across the change of Kvi at vcm
   A swing centred on the locked vint crosses vcm whenever the lock sits within a swing of it, and
   the ring's Kvi changes by about two to one there, so the counts read a slope that is neither
   side's. The integral trim now counts at the locked vint, moves vint further from vcm with the
   integral pump at its default code and counts again. The side comes from the kept band's count
   at the vcm tap (above the target, the ring is fast at vcm and the lock sits below it) or, when
   the reach moved the band, from the direction of the move. Six cycles of code 8 move vint
   14.6 mV at tt_25c, 10.7 mV at ss_125c and 23.7 mV at ff_m40c (committed tables), and both counts
   run over 16384 cycles. On a map whose Kvi steps from 5.6 to 2.0 GHz/V at vcm, the loop locked at
   vcm - 4.97 mV with omega_n^2 3.7% above its target against the local Kvi, and at vcm + 5.00 mV
   with 1.7% (logic bench). A lock within about one count of vcm, 0.6 to 1.6 mV, may still take the
   wrong side, and then the swing crosses vcm by at most that much.

Counts that overflowed 14 bits
   A 16384-cycle count reads 16384 plus the test charge's difference, past a 14-bit counter. The fb
   counter, its Gray synchroniser, the meter and the lock detector are 15 bits wide.

Trim targets without the PFD's gain
   The trim's currents bypass the PFD, whose gain is near 1.15, so codes that meet the loop's
   targets through the counts would leave the loop 15% fast. The kp and ki defaults now aim at the
   loop's Kprop and omega_n^2 divided by the PFD's nominal gain: kp 1353 and ki 128. They are written
   once in rtl/athryn_pkg.sv and once in model/trim.py, and a test compares the two.

Lock on a steady frequency error
   The lock detector took 16 windows within one count of the first as lock, which a steady error of
   up to about 470 ppm passes before it slips. Lock now also needs a window, the 16th or a later one,
   whose difference equals the first again, so a drift of a whole count over 16 windows (244 ppm)
   never locks. With coincident edges the count still jitters by one, which delays lock by a window
   or two. Errors of +2 and -2 MHz at the output never locked over 80 windows (logic bench).

Counts too soon after power-up
   The vcm buffer's filtered reference settles for some tens of microseconds after power-up. The
   sequencer's first count now waits 16384 reference cycles after reset release, in the RTL and in
   the model.

Hold and leakage in the plant
   The plant set vint on its tap at once and let a floating vint stand still with the PFD off,
   although vint floats through both 16384-cycle counts. vint now settles onto a tap with the hold's
   time constant and, with the PFD off and no cal line on, moves with the integral pump's idle
   current. The hand-written maps carry 0.428 us, from the lpf bench's 2.05 us to within 1 mV after a
   120 mV step at ss_125c, and the idle current of one ngspice DC run of spice/cpump.sp and
   spice/bias.sp at ss_125c, code 8, up, dn and cal low: -44, -109 and -102 pA into the node at
   vcm - 0.12, vcm and vcm + 0.12 V. That moves vint about 0.37 mV over one count on 12.2 pF, about
   3.5% of the ss_125c swing. The corner tables gain both fields when the model bench writes them.

Logic and model counts one edge apart
   The expected band and codes of the corner cases now come from the model's trim on its own plant.
   The logic counts the edges of an oscillator that follows the plant's fb period, so a count can
   differ from the model's by one edge. At ff_m40c and N = 14 that gave pcode 16 against the model's
   17. The cases accept the codes that counts one edge off would give.

Logic bench slowed by the longer counts
   Each calibration now takes about 79000 reference cycles, against about 40000. While a count or a
   wait runs with the PFD off, the plant steps 256 cycles at a time and the fb oscillator runs at
   their mean rate, with one simulator wake-up for the chunk. A chunk starts only after a cycle in
   which no output changed, because rdata follows the other outputs a cycle later, and a chunk that
   changes an output fails its case. With two workers on a loaded machine the bench took 425 s and
   823 CPU s for 31 cases, where the bench before these changes took 275 s for 27 cases on the same
   machine.

Model tables and the loop bench's trim
--------------------------------------

PFD gain taken as 1 in the model
   The model took the PFD's gain from phase error to charge as 1, while each pump's net width grows
   faster than the phase error about zero error. The model bench now runs the PFD under both pumps at
   each N's trimmed codes, with the integral output held at the locked vint and the proportional output
   at vcm, and the tables carry each pump's least-squares slope of net width over phase error from
   -10 to +10 ps. Kprop is scaled by the proportional pump's slope and omega_n squared by the integral
   pump's. The time-stepped plant adds (g - 1) clip(e, -10 ps, +10 ps) to each pump's net width, since
   beyond about 10 ps the slope falls back near 1. At tt_25c the proportional pump's slope is 1.10 to
   1.11 at every N. The integral pump's slope is 1.30, 1.49 and 1.58 at N = 14, 16 and 18, where the
   trim sets icode 11, 7 and 6, and its net width at zero error is -5.0, -12.1 and -14.4 ps, so the
   integral pump's gain and offset grow as its code falls. The table gives the model's figures at
   tt_25c on the same tables and codes without and with the PFD's gain (model bench, schematic).

   ====  ==================  ===============  ==============  =================  ==================
   N     Bandwidth (MHz)     Peaking (dB)     Settling (ns)   Kprop error (%)    omega_n^2 error (%)
   ====  ==================  ===============  ==============  =================  ==================
   14    7.73, 8.67          0.86, 0.92       660, 585        +2.7, +13.1        -3.7, +25.0
   16    7.79, 8.95          0.86, 1.00       650, 530        +3.4, +14.7        -3.4, +43.5
   18    7.70, 8.91          0.85, 1.05       655, 513        +2.5, +13.2        -5.8, +49.3
   ====  ==================  ===============  ==============  =================  ==================

   The errors compare the loop's Kprop and omega_n squared, with the PFD's gain, against the loop's
   targets of 3.8e7 1/s and 2.4e14 1/s^2. The trim's targets in this run take the PFD's gain as 1, so
   trim_kprop and trim_omega_n2 are missed. Since the integral pump's slope changes with its code, a
   single nominal gain in the targets leaves omega_n squared off by the spread between the codes in use.
   At ss_125c the integral pump's slope is 1.32, 1.32 and 1.46 at icode 10, 10 and 7, the proportional
   pump's 1.10 to 1.11, and omega_n squared reads 30 to 42% above its target (model bench).

PFD gain run at ff_m40c
   At ff_m40c the PFD gain run at the codes that the trim sets for N = 14 (icode 6, pcode 19, vint
   0.349 V, vprop 0.367 V) stops with a timestep too small at an fb edge 18.5 ns into the run, so the
   model bench ends there without figures. It is not repaired yet.

Bands that the loop bench measures
   The loop bench is the model bench's loop role and measures its own tables. It measures the reset
   band first with vint at vlo, vcm and vhi and in full, because the trim counts that band first and its
   vprop table and varactor load serve the other table bands until the chosen band has its own. The
   trim then runs on the tables, and each band that it asks for and the tables lack is measured at the
   three points before the trim starts again. The band it ends in is measured in full and the trim runs
   once more. At tt_25c and N = 16 it measured bands 8, 12, 14, 15 and 16, in full 14 and 16, and chose
   band 14 with icode 7 and pcode 16, as the model bench did. Those tables and the trim took 504 CPU s,
   about 270 of them in the PFD run, against 1356 CPU s for the model bench's 32 bands, three N and
   three PFD runs (loop role's tables run alone up to the transistor loop, and model bench, tt_25c).

Divider limit at the end of the sweep
   The dividers' limit in the tables was the end of the divider sweep, 13 GHz, which no run had shown
   to be the dividers' limit. The model bench now counts the dividers driven by the transistor ring in
   band 0 with vint at vhi in every mode, and takes the slowest of the three ring frequencies as the
   limit when every mode counts right there, since the ring runs no faster. Where a mode miscounts it
   falls back down the sweep and says so in a note. At tt_25c every mode counted right with the ring at
   11.50 GHz (model bench). The loop role keeps the sweep's limit, since its trim at N = 16 stays far
   below it.

Ring points near vcm
   The detail runs hold vint at 15 points, with 10 and 30 mV on either side of vcm added, so that a
   change of slope near vcm shows in the tables and in the monotone cubic through them. At tt_25c the
   secant Kvi of band 14 falls smoothly from 4.33 to 4.12, 3.92 and 3.69 GHz/V over the four 10 mV
   steps about vcm (model bench). The varactor load taken from neighbouring points 10 mV apart stayed
   positive and smooth in every detail band.

Hold time constant
   The lpf bench's hold run gives the time vint takes to come within 1 mV of its tap, and no time
   constant. The model bench takes the time constant of an exponential that settles in that time from
   the smaller of the run's two steps (vlo to vhi, then vhi to the vcm tap), which gives the longer
   time constant: 291 ns at tt_25c (model bench).

Pump steering, dummy amplifier margin and mismatch
--------------------------------------------------

The figures below are from pump bench runs on the schematic, one corner at a time. Figures named
"before" for source against sink come from the same static sweeps run on the netlist before the
change.

Off-bit leakage onto the output
   With the bits' mirror gates held at the rail, the disabled bits still leaked about 33 nA a unit at
   ss_125c, and the pump drove 1.04 uA into out at code 0. A series switch on each bit's drain alone
   left 0.84 uA, because the off mirror held the drain within 58 mV of vdd and the switch then sat with
   its gate at its source. Each off bit's drain is now also pulled to the far rail by a two-fin 40 nm
   device, so the series switch's gate lies 0.2 to 0.3 V beyond its source, and the pump drives less
   than 1 nA at code 0. The reference diode, the sink copy and the sink diode carry a replica of the
   series switch. The DAC error at ss_125c, 97.6% at integral code 1 before, is now 2.01% at most.

Source against sink at the codes in use
   pump.source_sink_pct is the largest difference over vcm +- 0.12 V at integral codes 3, 7 and 12 and
   proportional codes 10, 16 and 21.

   ========  ======  ===============  =======================
   Corner    Before  Series switches  Copy cascode at 16 fins
   ========  ======  ===============  =======================
   tt_25c    1.38%   1.39%            1.26%
   ss_125c   15.28%  4.05%            3.13%
   ff_m40c   0.60%   0.60%            0.96%
   ========  ======  ===============  =======================

   Before the change integral code 3 set the figure at ss_125c. Afterwards the proportional codes do,
   at vcm + 0.12 V. There the source falls 2.8% across the window and the sink rises 2.1%, because
   vcasp sits near 0.17 V at the proportional current and both cascodes run in triode, so each DAC sees
   the output's swing. The copy cascode at a quarter of its fins lifts the copy's drain to the source
   DAC's at vcm and removes most of the sink's 1.5% excess there. DAC units of 128 fins and a two-fin
   vcasp diode both made the figure worse. The row is not met at ss_125c.

Phase margin of the dummy amplifier
   The bench copies cpump with the feedback gate of Namp_in_dummy on a port of its own and a replica of
   that device, channel ends on the tail, as the gate's load on dummy. A 1 kH choke closes the loop for
   the operating point and 1 F carries the ac test signal onto the gate. With 15 fF and no resistor the
   smallest margin at ff_m40c over codes 3 and 10 was 40.5 degrees (proportional code 10, dn on, vcm +
   0.12 V) and 43.7 degrees at integral code 3 with dn on. The output stage's 1/gm spans about 5 kOhm
   at integral code 3 to 200 Ohm at proportional code 21, so no one resistor nulls the zero at every
   code. 2 kOhm alone gave 44.8 degrees, and 4 kOhm took proportional code 21 to 30.7 degrees as its
   crossing rose to 15 GHz. 30 fF with 1.5 kOhm gave 63.9, 67.3 and 59.7 degrees at tt_25c, ss_125c and
   ff_m40c. With the larger first stage below it needs 36 fF, which gives 58.9, 63.6 and 52.9 degrees
   at tt_25c, ss_125c and ff_m40c, the last at integral code 3 with dn on. The integral pump's crossing
   at code 3 is then about 135 MHz at ff_m40c, and it rises with the code.

Dummy offset under threshold mismatch
   Every device of both pumps takes a threshold shift drawn with a sigma of 10 mV over the root of nfin
   times nf, from seeds 0 to 7. With the 192-fin pair and 16-fin loads the worst offset over the seeds,
   codes and window was 6.84, 6.82 and 6.68 mV at tt_25c, ss_125c and ff_m40c, against 0.73 mV at most
   without mismatch. The loads set most of it. Single 64-fin loads with a 1024-fin output source gave
   4.36 mV at tt_25c, but at ss_125c they ran near 6 nA a fin, where their 55 mV drain voltage cut
   their current by a fifth, and the integral dummy sat 5.0 mV above out at code 3 with no mismatch.
   Two 32-fin loads in series keep the old density with four times the area, and the pair has 384
   fins. The worst offset is 4.84, 5.67 and 4.70 mV at tt_25c, ss_125c and ff_m40c, and 0.67 mV at
   most without mismatch. A worst case of 1 mV over sixteen draws needs a sigma near 0.4 mV, about 40
   times the first stage's area, whose gate load would put the mirror's pole below the crossing at
   low codes. A pair of 768 fins with 128-fin loads gave 3.12 mV at tt_25c and 48.5 degrees at
   ff_m40c. The row is not met.

After-pulse charge at the codes in use
   Read at the codes in use rather than at 16 and 17, the after-pulse charge is largest at the low
   integral codes, where the amplifier is slowest: 0.049 fC at integral code 3 at tt_25c, 0.046 fC at
   code 7 at ss_125c and 0.035 fC at ff_m40c, against 0.003 fC at code 16 at tt_25c before the
   changes. The row holds with little margin.

Pulse run step
   The pulse runs now keep two quiet cycles and a 2 ps maximum step. Against three cycles at 1 ps at
   tt_25c the after-pulse charge moved from 0.003063 to 0.003056 fC (integral) and from 0.00007 to
   0.00010 fC (proportional), a reset-only cycle's charge by 0.0005 fC and 1%, and the run's CPU time
   fell from 164 to 61 s. With three code pairs and the new runs the bench costs 430, 366 and 569
   CPU s at tt_25c, ss_125c and ff_m40c, against 195 s at tt_25c before.

Broken-loop operating point at ff_m40c
   The broken-loop deck at codes 7 and 16, idle, with out at vcm + 0.12 V ended in NaN at ff_m40c with
   vntol at 10 uV, and also at 1 and 100 uV. With gmin stepping or at 30 uV it converges to the same
   margins (60.3 and 68.9 degrees), so a deck that fails is repeated with those in turn. In the last
   ff_m40c run that deck and the one at codes 12 and 21 with both on at vcm + 0.12 V took the repeat.

Transistor loop at the trim's preset
------------------------------------

These entries come from moving the loop bench's transistor runs into bench/transistor_loop.py, which
takes the band, codes and locked vint from the trim and every ring, pump, filter and divider value
from the block tables. The runs named here are `signoff sim` of the loop bench on the schematic,
driven with the committed tables tests/cases/blocks_tt_25c.json and blocks_ff_m40c.json and the
trim's result on them (band 14, icode 7, pcode 16 at tt_25c; band 22, icode 6, pcode 17 at
ff_m40c). The tt_25c run is the whole of the transistor runs on a machine loaded with other runs.

Varactor charge lost at the uic start
   The settling run's behavioural varactors were capacitors whose value follows their voltage.
   ngspice starts such a capacitor with no charge in a uic run, so the first step shared the filter's
   charge with it: vint fell from 0.3345 to 0.3283 V and vprop from 0.350 to 0.290 V at tt_25c before
   any pump had acted. The same start explains why the earlier ff_m40c settling run found vint 9.5 mV
   and vprop 43 mV below their presets at its first counted edge. The varactors are now charge tables
   through pwl(), zero at each node's start voltage, and vint starts at 0.33457 V for 0.33448 V set.

PFD held off after the start
   Both runs now start from the held operating point with uic at every corner and keep pfd_en low
   for 20 ns. At tt_25c the dummies then sit -0.01 and -0.08 mV from their outputs in the settling
   run, and 0.05 and -0.35 mV in the ten-cycle run against 76.7 and 16.4 mV after the ramp. The
   625 ps step is set against the coming fb edge at enable, and the model starts from the run's vint
   and vprop at the enable edge (0.334487 and 0.350035 V, 3 and 28 uV from the preset). The settling
   run settled after 493 ns with a lock error of 6.64 ps and an offset of +6.09 ps, in 2326 s of CPU
   at a 5 ps step.

Lost fb arrival in the plant
   With the start above, the model agreed with the settling run within 64.3 percent of its phase
   peak and 71.7 percent of its vint peak at tt_25c. The plant queues an fb arrival that falls within
   one divider delay of the end of an integration piece but integrates on past it, so the PFD changes
   state at the next event instead. A vprop 28 uV off its target shortens the pieces at once, and the
   first dn pulse shrank from 625 to 45 ps. With the plant stopping at a queued arrival (a copy of
   the plant changed for this check only) the same record agrees within 1.4 and 7.2 percent, whether
   the model starts from the run's vprop or from vcm. The plant now ends each integration piece at a
   queued arrival (model/plant.py, with a test of the first pulse after a step from a vprop 28 uV off
   its target, which the old plant fails). At ff_m40c
   the same change moves the model's own step response from lock by 7.0 percent of the step in phase
   and 8.8 percent of its peak in vint, and the settling run there agrees within 4.8 and 10.6 percent
   with the plant as it is and within 2.2 and 5.4 percent with the arrival stop, against 10.4 and
   30.7 percent in the earlier CI run.

vprop curve in the behavioural ring
   The settling run's ring now reads the band's tables through pwl() at 2 mV points over the pumps'
   compliance, as the plant reads them, in place of one slope fitted over +-0.2 V. For band 14 at
   tt_25c the gain is 3.19 GHz/V at vcm and the 0.1 V secants from 0.15 to 0.55 V are 4.54, 3.91,
   2.10 and 0.30 GHz/V, where the straight fit gave 2.71 GHz/V.

Reference edges set in a stopped run
   The reference is aligned within each run. The run stops at 17.5 ns, reads the fb edges and the
   ring's frequency, and sets the reference before it resumes. ngspice takes a new PWL or PULSE
   source with alter in a stopped run but sets no breakpoints for it, and a test deck stepped straight
   over the new corners. The 5 ps settling run then stalled with a timestep too small at node ref 6 to
   13 cycles after enable at tt_25c. alter also refuses a vector of more than about a thousand values
   with a message and no error, so the bench now fails on any message from alter. The reference is
   now a smooth wave like fb's through its 1 kOhm, whose start, period, step and gate are DC sources
   that the run alters. The gate opens and the step falls at the lowest point of a cycle, and one
   probe pulse from a PWL source at 8 ns times the reference path (1.3 ps at tt_25c). The ten-cycle
   run places the reference at the ring's own fb period before enable (2501.5 ps, ring at
   6.3963 GHz), so it starts in lock without moving vint.

Timing run removed
   The separate 20 ns run of the whole transistor deck is gone, since the ten-cycle run now aligns
   itself in its one stop. Its cost (294 s of CPU at the ten-cycle run's rate of 932 s for 63.4 ns at
   5 ps on the loaded machine, 190 to 230 s in the earlier CI runs) is saved at every corner. The
   bench takes loop.cpu_20ns_s and loop.projected_settling_min from the ten-cycle run (398 min for a
   640-cycle settling run on transistors, so the two runs stay). The whole tt_25c run took 3857 s of
   CPU with the ten-cycle run at 5 ps, of which the settling run took 2326 s, against 1949 s for the
   whole bench in the earlier CI run. It has not been repeated with the ten-cycle run at 2 ps.

Integral check on a rippled vint
   The ring couples about 0.6 mV peak to peak onto vint, which single samples alias. On the same
   ten-cycle record the integral ratio read 0.667 from samples and reads 0.933 from means over a
   quarter period, which holds four ring periods at lock, and the warm cycles' vint steps fall from
   -33 to -78 uV (and one of +413 uV) to -13 to -0.5 uV. The whole run at tt_25c, with the ten-cycle
   run at 5 ps, gives an integral ratio of 0.909 and a proportional ratio of 1.232, with every fb
   period holding 16 ring edges and 2.44 mW from the supply.

Charge tolerance and the step check
   Both runs carry chgtol at 1e-17 C. `make step-check` runs the first 80 ns of each deck at tt_25c at
   a 5 ps and a 2 ps step, both with that tolerance. The settling deck at 5 ps lands within 0.084 ps of
   phase error and 0.0007 mV of vint of the 2 ps run over 23 cycles, in 269 s against 552 s of CPU.
   The ten-cycle deck at 5 ps does not: the transistor ring runs at 6.3963 GHz against 6.4011 GHz at
   2 ps, so fb drifts about 2 ps a cycle against the reference in lock and the error stands 10.06 ps
   from the 2 ps run after the step (0.58 mV of sampled vint), in 1220 s against 1405 s of CPU. The
   ten-cycle run therefore stays at 2 ps, with the charge tolerance, at about 15 percent more CPU.
   Its integral and proportional ratios hardly move with the step (the error falls to 0.369 and
   0.358 of its stepped value over ten cycles at 5 and 2 ps).

Settling run at ff_m40c
   At ff_m40c the 5 ps settling run still stalls with a timestep too small at node ref, 95.1 ns
   into the run, with the smooth reference and chgtol, so the bench falls back to 3 ps. That run
   settled after 440 ns with a lock error of 4.26 ps and an offset of +3.60 ps, and cost 3176 s of
   CPU on the loaded machine. The offset is over its 3 ps row there, against +1.73 ps in the earlier
   CI run, and +6.09 ps at tt_25c against +5.01 ps.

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

Integration of the repairs
--------------------------

Integral pump at its trimmed codes
   With the cancellation devices at half their switch, the series switches on the DAC bits and the
   PFD's balanced drivers together, the integral pump's net width at zero phase error is -44.6 ps at
   icode 7 and -24.1 ps at icode 12, with least-squares slopes of 1.53 and 1.31 over +-10 ps, while
   the proportional pump reads +0.4 and +1.0 ps and 1.12 (gain_sweep of bench/pfd.py at tt_25c on the
   merged netlists, run from a short script outside signoff). The up cancellation device at 96 fins,
   its earlier size, still leaves -29.0 ps and 1.57 at icode 7, so the earlier size no longer cancels
   the charge either and the devices stay at half their switch. The integral pump carries only 4 to
   15 uA at these codes through switches and cascodes sized for the proportional pump's 250 uA, so the
   charge that the switched nodes exchange in each pulse outweighs the timing. In lock this sets a
   static phase offset of the order of the net width over the slope. The integral pump needs switches
   and cascodes of its own, sized to its current, which is not done yet.

Settling run that does not settle
   In a CI run on a clean clone of the repaired design the settling runs at tt_25c and ss_125c
   overshot to +91 and +85 ps after the 625 ps step and were still 69 and 46 ps and falling slowly at
   cycle 156, when the run was stopped. At that pace a run to the earlier bound of 640 cycles costs
   about 100 CPU minutes a corner and, with the ff_m40c run at 3 ps and the faults after it, would take
   CI past its 120 minutes. The settling run now ends at 160 cycles (400 ns), which is shorter than the
   earlier runs' settling (493 ns at tt_25c), so the bound must rise again once the integral pump's
   net width is mended. The PFD's gain runs that stalled with a timestep too small at 18.5 ns (N = 18
   at tt_25c, N = 16 and 18 at ff_m40c) complete with rshunt at 1 TOhm and a 1 ps step, tried on the
   stalled decks outside signoff.

Settling run stalled at ff_m40c
   The settling run at ff_m40c stalls with a timestep too small on the reference node between 84 and
   130 ns at a 5 ps maximum step with the trapezoidal method, and its fallback at 3 ps cost about
   3200 s of CPU, which set CI's wall time. The stalled deck run outside signoff on the committed
   ff_m40c tables stalled as well with rshunt at 1 TOhm and with 2 fF on the reference node, and ran
   its 80 cycles with gear at 5 ps in 991 s of CPU. Over the first 80 ns at tt_25c on the committed
   tables, gear at 5 ps lies 0.040 ps of phase error and 4.4 uV of vint from trap at 2 ps, and trap at
   5 ps 0.116 ps and 1.5 uV, for 317 s of CPU against 259 s (runs outside signoff). The settling run
   now uses gear at 5 ps, and trap at 5 ps and then 3 ps where it stalls. The bound is 256 cycles
   again, since the model settles in 480 to 540 ns.

PFD bench time
   The PFD bench's three pairs of codes ran one after another, 26 minutes of wall time at tt_25c
   against its 30-minute limit in a CI run. They now run side by side.

Integral pump's own steering path
---------------------------------

Cause
   Both pumps were instances of cpump, so the integral pump at 4 to 15 uA switched its current
   through the steering path of the proportional pump's 250 uA. The charge that the switched nodes
   and the cascodes exchange with out on each PFD pulse was then a large part of the integral pump's
   pulse charge. Its net width at zero phase error read -24 to -113 ps over the trimmed codes and its
   gain 1.3 to 2.3, which in lock is a static phase offset of tens of ps.

Fix
   The integral pump is now a cell of its own, cpump_int in spice/cpump_int.sp, with the same ports,
   mirrors, DACs and dummy amplifier as cpump. A subcircuit parameter on cpump was not used, because
   the netlist check reads the cell name of an instance that passes a parameter as a net. The
   switches, the cancellation devices and the bits' series switches are an eighth of the proportional
   pump's, so their charge per pulse falls about as the integral pump's unit current, 1.23 uA against
   8.17 uA at tt_25c (pump bench). The series switch's replicas in the reference diode, the sink copy
   and the sink diode shrink with them, so the mirrors keep their drain voltages.

   ==========================================  =====  =========
   Devices, fins                               cpump  cpump_int
   ==========================================  =====  =========
   up switch, cal up switch, up idle switch    64     8
   dn switch, cal dn switch, dn idle switch    48     6
   up hold switch                              512    64
   dn hold switch                              384    48
   source cascode                              256    256
   sink cascode                                192    192
   up cancellation device                      32     4
   dn cancellation device                      24     3
   source series switch, a unit                32     4
   sink series switch, a unit                  24     3
   ==========================================  =====  =========

Cascodes at an eighth
   With the cascodes and their replicas also at an eighth, the pump bench at tt_25c (run
   pump_after_tt_25c) read the integral pump's sink 14% below its source at code 16 (16.97 against
   19.78 uA), source against sink 15.1% and the DAC error 10.8%, against 1.26% and 2.1% before. The
   cascode bias was left as it was, so the denser cascodes probably left the DACs too little headroom,
   though their drain voltages were not read. The cascodes and their replicas therefore stay at the
   proportional pump's size, and the pump bench then reads 1.26% and 2.2% again (run pump_cas_tt_25c).

Net width and gain
   The figures are from the schematic, from charge_slopes of bench/pfd.py at tt_25c with vint and
   vprop at vdd/2, run from a short script outside signoff on the netlist before the change, with the
   cascodes at an eighth, and on the final cpump_int. The net width is at zero phase error and the
   gain is the least-squares slope over +-10 ps.

   =====  ================  ==================  ================  ==================
   Codes  Integral before   Cascodes an eighth  Integral final    Proportional final
   =====  ================  ==================  ================  ==================
   3 10   -113.1 ps, 2.292  -10.0 ps, 1.145     -6.5 ps, 1.155    -1.4 ps, 1.127
   7 16   -44.6 ps, 1.537   +1.3 ps, 1.136      +0.1 ps, 1.139    +0.6 ps, 1.104
   12 21  -24.1 ps, 1.311   +4.8 ps, 1.138      +1.9 ps, 1.146    +1.2 ps, 1.104
   =====  ================  ==================  ================  ==================

   The proportional pump's cell is unchanged. Its figures before were -1.2, +0.4 and +1.0 ps with
   gains of 1.144, 1.123 and 1.120, and they move slightly because the PFD's outputs now carry the
   integral pump's smaller gates. The integral gain lies between 1.139 and 1.155 at every code. The
   net width at zero meets +-3 ps at codes 7 and 12 and misses it at code 3 with -6.5 ps, which at
   that code's 3.7 uA is a charge of about 24 aC a cycle. The cancellation devices were not trimmed,
   because they barely move it. With the up cancellation device at 8 fins instead of 4 and the
   cascodes at an eighth, code 3 read -9.7 ps instead of -10.0 ps. The residual at code 3 is open.

The loop with the integral pump on its own cell
   In a CI run on a clean clone with cpump_int, the loop bench's PFD runs read the integral pump's net
   width at zero phase error at its trimmed code as -0.82, +1.96 and -1.38 ps at tt_25c, ss_125c and
   ff_m40c, against about -45 ps before, and its gain as 1.14 to 1.15. The settling runs settle after
   498, 460 and 435 ns with a static offset of 2.33, -0.02 and 2.53 ps and agree with the model within
   4.4, 2.6 and 6.1% (schematic). The tt_25c run settled at the 256th cycle, its last, because the error
   decays along a slow tail of about 57 cycles below 10 ps. The model's omega_n squared error fell to
   -10.6 to +14.5% with the PFD's gain at about 1.15 on both pumps.

CI time
-------

Cause
   CI's budget is 45 minutes of wall time on 8 cores and 230 CPU minutes. A CI run on a clean clone
   of the design with cpump_int took 5516 s of wall time and 642 CPU minutes. Its three settling runs
   took 3051 to 3303 CPU s each and its three ten-cycle runs 1088 to 1402 CPU s each (loop bench), so
   these six runs alone take about 222 CPU minutes. One ngspice run uses one thread, so each settling
   run also takes longer than the 45 minutes of wall time by itself. Before the second review's
   repairs a CI run took 2508 s and 220 CPU minutes. The repairs added the block tables that the loop
   bench measures for its own trim, the PFD's gain runs of the model bench, the charge tolerance of
   1e-17 C (about 1.3 times the CPU of a run) and a settling bound of 256 cycles.

Attempts
   The first attempt ran the loop bench's runs side by side, stopped the settling run 32 cycles after
   it settled and moved the divider counts and ring fits to a 2 ps step. The second made the Cp fault
   an own test on the committed ss_125c tables in place of three model bench runs, ran the PFD
   bench's code pairs side by side and every bench but the loop bench under nice, and read each
   ngspice run's CPU from wait4. The third ran the settling deck with the KLU solver. Over its first
   24 cycles after the PFD's enable at tt_25c, on the committed tables (outside signoff), KLU took
   283.7 s of CPU against 302.8 s with the default solver and moved the phase error by at most
   0.009 ps, so the device models and not the matrix solution set the cost, and KLU was not adopted.

   The fourth attempt started every bench run at once (signoff -j 40) with every bench but the loop
   and spur benches at nice 19 and every time-out tripled (patience = 3), measured the ring in the
   model bench only in the end bands, the bands bracketing each target and those that its trim asks
   for (each band run exactly as in the whole sweep, so the tables and figures are unchanged; 13 of 32
   bands and 228 CPU s less at tt_25c), started the three edge decks that stall at ff_m40c with the
   option line that carried them, ran only the band table in the ring bench with doubled wire loads,
   and ran the lpf and cap array faults at tt_25c through signoff sim in place of three corners. In
   runs of single benches this saved about 43 CPU minutes. The same step added the spur bench, about
   1250 to 1750 CPU s a corner.

Outcome
   With the whole transistor deck of the PFD, both pumps, bias, filter and monitor at a 5 ps step,
   the settling runs alone cannot meet either figure of the budget. A cheaper settling run would need
   fewer transistors in that deck or a faster evaluation of the device models. The row stays in
   signoff/pending (ci_time) with the last CI run's figures.

   A later CI run on a clean clone, with the duty bench and the model bench's noise runs added and the
   spur bench left out, took 3924 s of wall time and 453 CPU minutes. Its settling runs took 1735 to
   2002 CPU s and its ten-cycle runs 611 to 879 CPU s, about two thirds of the run before, on the same
   decks. The CPU that a run reports rises with the machine's load, so the earlier figures also carry
   the cost of a machine loaded past its cores. The six loop runs still take about 153 of the 230 CPU
   minutes, and the other benches that the rows need about 300.

   The CI run on a clean clone of 897fa50, with the flow bench and its fault, the pumps' sink trim
   loops and the edge noise added, took 5359 s of wall time and 568 CPU minutes. Its settling runs
   took 2154 to 2456 CPU s on a machine loaded to about 14 runs on 8 cores, the model bench 4245 CPU s
   at ff_m40c, where the edge decks fail before their rshunt retry, and the flow bench 1135 CPU s.

Jitter estimate
---------------

These entries come from building the jitter estimate, bench/noise.py with model/noise.py, which the
model bench runs at N = 16 after the trim. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the figure is an estimate from simulated sensitivities and device noise
(model, schematic). The reference is taken as noiseless. The PFD, the dividers and the buffer
entered the estimate after the figures at tt_25c below, as the last entry describes.

Method
   The ring's impulse sensitivity comes from two transients of the loaded ring (div2 and buffer on
   ring_out, as in the ring bench) in the trim's band with vint and vprop at vcm, one with 32 kicks of
   +0.2 fC into node1 and one with -0.2 fC. Each kick is a 2 ps trapezoid, the kicks lie 5 periods
   and a thirty-second of a period apart, and a first short run gives the period that they are timed
   from. Half the difference of the two runs' ring_out edges, read two periods after each kick and
   before the next, is the odd part of the edge shift. The device noise into node1 comes from a .noise
   run at each of 12 points of one cycle of the same record, with ring_out, node1 and node2 held at
   their voltages through noiseless 1 Ohm resistors. It is the input noise of a current source into
   node1. Its white part is read at the ring's frequency and its flicker coefficient from 1 and 1.58
   kHz. White noise enters through the cycle's mean of the sensitivity squared times the density.
   Flicker noise enters through the mean of the sensitivity times the root of its coefficient, over
   the phases where the stage's input is low (pull-up) and where it is high (pull-down) separately,
   the two adding as independent sources. The three stages add independently, each taken as node1.
   The pumps' noise is a .noise run of the bias and both pumps with up and dn on, as in the reset
   pulse, the pump under test at its trimmed code and the other at code 0, its output held at the
   locked vint (integral) or at vcm (proportional). It is weighted by the pumps' on-time, the 40 ps
   reset pulse and the static offset that the pump tables give, the white part by the share of the
   period and the flicker part by its square. vprop's noise is the lpf cell's, read at vprop with the
   pumps absent, which holds R's 4kTR and the vcm buffer's and its reference's noise. model/noise.py
   takes the ring and vprop through the sampled loop's 1 / (1 + G), and each pump through its own
   path's G_path / (1 + G), and integrates from 10 kHz to 200 MHz.

Figures at tt_25c
   The model bench at tt_25c (`signoff sim signoff/athryn.toml model --corner tt_25c`, schematic) trims
   band 14, icode 6 and pcode 14 at N = 16 and prints model.rj_ps = 0.691. The free-running ring in
   band 14 runs at 6.470 GHz with vint and vprop at vcm, with -89.2 dBc/Hz at 1 MHz and a 1/f^3 corner
   at 735 kHz. The pumps conduct 40.2 ps a reference period, of which 0.23 ps is the static offset. The
   noise runs took 513 CPU s of the bench's 2208 CPU s.

   ===================================================  ===========  ===============  ======
   Source                                               Through      Jitter, ps rms   Budget
   ===================================================  ===========  ===============  ======
   Ring, thermal and flicker                            high-pass    0.522            1.2
   vprop (R, the vcm buffer and its reference)          high-pass    0.330            0.6
   Pumps and bias, integral and proportional            low-pass     0.206, 0.234     0.8
   PFD, dividers and buffer                                          not estimated    0.3
   Sum in quadrature                                                 0.691            1.6
   ===================================================  ===========  ===============  ======

   doc/plots/phase_noise_tt.png shows each source's phase noise at the output from the same run.

Check of the method
   `make isf-check` runs the ISF check bench (bench/noise.py) at tt_25c on the schematic. It measures
   the ISF of node1 in band 14 as the model bench does, then runs the ring for 200 periods with a
   seeded white current into node1 (trrandom, 71.1 uA sd held for 1 ps, sized from the ISF for about
   200 fs a period) and fits the variance of the time over 1 to 4 periods. The run read 194.7, 296.5,
   376.8 and 436.4 fs rms over 1, 2, 3 and 4 periods, a slope of 216.1 fs a period against 200 fs
   from the ISF, a ratio of 1.081 within the check's 30%. The check took 927 CPU s, most of it in
   the noise run, whose source sets a breakpoint every picosecond.

Step of the kicked runs
   The kicked runs use a maximum step of 0.25 ps with reltol at 1e-5 and chgtol at 1e-18 C. The same
   ISF at a 0.5 ps maximum step, run once outside signoff at tt_25c in band 14, had the same rms (226.3
   s/C) and mean (73.0 s/C) within 0.01%, and differed by at most 0.53 s/C at any phase from the ISF
   check's 0.25 ps run. It took 394 CPU s for its three runs, so the tolerances rather than the
   maximum step set the cost.

Flicker noise not calibrated
   The kit's BSIM-CMG cards set no noise parameters, so the flicker noise is the model's default and
   every flicker figure here is uncalibrated. With those defaults the ring's 1/f^3 corner lies near
   0.7 MHz at tt_25c.

trrandom with a delay
   A trrandom source with a delay before its first draw stayed at zero through the whole transient,
   in ngspice 45, whatever the number format. The ISF check's noise source runs from time zero, and
   the check drives a second source of the same kind into a resistor and fails unless its spread is
   within 10% of the asked value.

Kick timing
   The first ISF run timed its kicks from an estimate of 6.38 GHz, with a thirty-second of a period
   between kicks. The ring ran at 6.47 GHz, and the 1.4% error over five periods moved each kick about
   a fifteenth of a cycle, so the 32 kicks fell in 11 groups of about three phases. A step by the
   golden ratio's fraction spread them at 6.47 GHz, but puts them in two groups when the estimate is 2%
   off. A short run now measures the period with the kicked runs' step and tolerances, and the kicks
   step by a thirty-second of that period.

Ring node noise at ff_m40c
   In the model bench at ff_m40c the .noise deck of the ring held at the ninth of its twelve points
   of the cycle found no operating point, with the internal nodes of the off capacitor bits and the
   varactors reported singular, and the bench stopped, so no model row was printed there. vntol at
   10, 30 and 100 uV did not help. 1 TOhm from every node (rshunt) converged, and at four points where
   both converge it moves the noise density by less than 1e-7 of its value (decks run by hand on the
   failed run's netlists). The deck is now repeated with rshunt at 1 TOhm, and then with other
   tolerances, where its operating point fails. rshunt alone failed at a point that converges
   without it, so the plain deck is tried first.

Edges of the dividers, the PFD and the buffer
   bench/edges.py estimates the timing noise of the edges that these blocks pass on. These are the fb
   rising edge through div2 and the fifth flop and driver of div789, the up and dn rising edges
   through the PFD's flops and drivers into the pumps, and the buffer's rising output edge into its
   10 fF load. Two short transients give each stage's output slew at vdd/2 and every node's voltage
   at that moment. One runs the ring in the trim's band with vint and vprop at vcm into div2, div789
   and the buffer, as the divider bench's ring run does. The other runs one PFD cycle at zero phase
   error into both pumps, as the PFD bench does. Each static stage is then held with its input at
   its trip point and every other node of its block at its transient voltage, since the TSPC flops'
   dynamic nodes and the PFD's latches give no operating point when left free. A DC sweep of the
   input finds the PFD's trip points, and a 10 ns ramp of the input in a transient from rest those
   of the dividers and the buffer (Divider trip points at ff_m40c, below).
   Its output noise voltage from .noise (sparse solver, 1 kHz to 1 THz, thermal and flicker noise of
   every device) over its slew is its timing noise. The clocked discharges of the two TSPC flops on
   the path (x of div2 and of the fifth flop) have their pull-up off and so no trip point. Their
   output is held at vdd/2 with their gates as in the transient, and the charge of their white
   current noise over the edge's duration (vdd over the slew), over the current that they draw
   there, gives their timing noise. The stages of a block add independently. The flicker part comes
   from the two lowest frequencies and keeps its density when sampled.

   model/noise.py takes the dividers' and the PFD's timing noise as sampled once a reference period
   at the PFD, a phase noise L = (2 pi f_ref sigma)^2 / f_ref at the reference, which the loop
   carries to the output as N^2 |H|^2 L with H = G / (1 + G). The buffer's noise adds to the output's
   own edges after the loop and is sampled at the output rate, so a sixteenth of its white variance
   falls between 10 kHz and 200 MHz.

Edge figures
   The model bench at tt_25c (`signoff sim signoff/athryn.toml model --corner tt_25c`, schematic)
   printed model.rj_ps = 0.710 against 0.691 without the edges. At the output the dividers add
   0.089 ps, the PFD 0.106 ps and the buffer 0.084 ps, 0.162 ps together against their budget of
   0.3 ps. The edge runs took 84 s of wall time on two threads within the noise runs' 582 CPU s,
   and the same decks run by hand at tt_25c took 128 CPU s. The bench took 1939 CPU s. The white
   timing noise of each stage at its edge, from the same run, is below.

   ==================  ===================  ============  =================  ==============
   Block               Stage                Slew, V/ns    Output noise       Jitter, fs rms
   ==================  ===================  ============  =================  ==============
   Dividers            div2 discharge       38.3          30.0 uA drawn      155
   Dividers            div2 output          44.1          6.30 mV            143
   Dividers            flop4 discharge      61.8          25.1 uA drawn      129
   Dividers            flop4 q              87.2          12.28 mV           141
   Dividers            flop4 qb             60.4          11.67 mV           193
   Dividers            fb driver            33.6          3.86 mV            115
   PFD                 ref flop s2          49.5          9.99 mV            202
   PFD                 ref flop q           56.5          8.45 mV            150
   PFD                 up predriver         33.8          5.05 mV            149
   PFD                 up driver            78.4          8.98 mV            114
   PFD                 fb flop s2           49.5          9.99 mV            202
   PFD                 fb flop q            56.2          8.45 mV            150
   PFD                 dn predriver         45.8          5.49 mV            120
   PFD                 dn driver            82.2          8.01 mV            97
   Buffer              first (with rbias)   40.0          12.50 mV           312
   Buffer              second               78.0          6.82 mV            87
   Buffer              output               46.4          2.45 mV            53
   ==================  ===================  ============  =================  ==============

   The sums are 363 fs for fb, 431 fs for up and dn together and 328 fs for the output edge.

   The model bench at ss_125c printed model.rj_ps = 1.082 against 1.056 without the edges. The
   edges' sums there are 550, 648 and 428 fs, and at the output the dividers add 0.136 ps, the PFD
   0.159 ps and the buffer 0.109 ps, 0.236 ps together. The edge runs took 67 s of wall time on two
   threads, and the bench took 1450 CPU s.

What the edge estimate leaves out
   At its trip point a stage has its whole small-signal gain, and .noise integrates its noise up to
   its own output pole, while a real edge passes the trip region in a few picoseconds. The static
   stages' figures are therefore upper estimates. The trailing edges of up and dn, which the shared
   reset ends through separate stages on each side, and the upb and dnb paths are left out. So are
   the reference's own edges, the duty amplifier's noise on the buffer's control node (held by the
   deck), the earlier flops of div789, which set fb's data but not its timing, and supply noise. The
   PFD's stages are timed with ref and fb from kit inverters (104 V/ns at tt_25c) rather than from
   div789's driver (34 V/ns). The up and dn noise is taken as a timing error at the PFD's input,
   which leaves out the PFD's gain of about 1.1. The flicker part is as uncalibrated as the ring's.

Divider trip points at ff_m40c
   In the model bench at ff_m40c the DC sweeps of the divider's decks (fifth flop's q and qb and
   the fb driver) found their first point and then stalled with a timestep too small, with rshunt
   at 1 TOhm and with gminsteps at 0 and vntol at 10 uV as well, and each attempt took minutes. The
   same decks held at one input level near the trip point converge, and so does their .noise. The
   dividers' and the buffer's trip points now come from a transient from rest (uic) in which the
   input ramps from 0 to vdd over 10 ns after 1 ns at rest, read where the output crosses vdd/2.
   The buffer's first stage is read at bias_in, which rbias and the coupling capacitor put about
   0.6 ns behind control. The figures at tt_25c and ss_125c above came from the DC sweeps.

PFD edge decks at ff_m40c
   In the same run the PFD's decks with both pumps found no operating point for the up driver's DC
   sweep and the fb flop's .noise, which reported the series nodes of the PFD's stacks (s1_up_m1,
   reset_n_m1) and the pumps' cancellation switches, and each attempt fell back to a transient
   operating point that took minutes before it failed. With rshunt at 1 TOhm the fb flop's deck
   converged (run by hand on that run's PFD transient). The PFD's decks are now repeated with
   rshunt at 1 TOhm after the plain deck, which converged at tt_25c and ss_125c.

   With this order every edge deck at ff_m40c converged when run by hand on the killed model bench
   run's transients and block tables (not a signoff run). Three decks needed rshunt, each after a
   plain attempt of about three minutes. The edges' sums there are 255, 281 and 249 fs, and through
   the trim's loop at N = 16 (band 22, icode 6, pcode 15) the dividers add 0.063 ps, the PFD 0.069 ps
   and the buffer 0.063 ps at the output, 0.113 ps together. With the other sources at their 0.539 ps
   this gives about 0.551 ps. The model bench at ff_m40c has not been run through with the edges.

Sink trim loop and later dummy offset attempts
----------------------------------------------

These entries come from the second and third attempts at source against sink and at the dummy
offset. Figures named by a run are `signoff sim` of one bench at one corner on the schematic. Sizing
figures come from the pump bench's own deck functions (static_currents, seed_offsets, margins and
pulse_run of bench/pump.py), run at one corner from a short script outside signoff on copies of the
netlists. The trim loop's margins come from the same script.

Source against sink, cause
   At ss_125c the proportional source falls 2.3% from vcm to vcm + 0.12 V (137.5 to 134.3 uA at code
   21), where its DAC keeps only 0.185 V, and the sink falls 1.8% from vcm to vcm - 0.12 V. A fixed
   cascode bias removes neither. With vcasp held at 0.14, 0.20, 0.25 and 0.30 V by a source in a copy
   of cpump, the source at vcm + 0.12 V stayed between 133.2 and 134.4 uA, and the largest difference
   at code 21 read 3.37, 2.72, 3.34 and 7.36%.

Source against sink, second attempt
   The proportional pump now carries a sink trim loop. A quarter-scale replica of the source DAC, its
   series switch, cascode and up switch feeds a replica of the dn switch, cascode, series switch and
   sink DAC, with the cascodes and switches at their densities of code 16. A pmos-input amplifier
   compares the replicas' middle node with out and adds its output current to the copy current in the
   sink diode, so nbias keeps the diode's low impedance and the sink matches the source at out's own
   voltage. 500 fF on the middle node makes its pole dominate. The replica and the amplifier's tail
   draw five units from iref. In the pump bench at ss_125c (run trim_ss) the proportional codes 10, 16
   and 21 read 0.11, 0.46 and 0.86% against 2.40, 2.74 and 3.13% before, and the row reads 1.73%, set
   by the integral pump at code 3. The proportional sink's lowest compliant voltage moves from 0.152
   to 0.117 V, because the loop also holds the sink up where its DAC runs short of headroom. The
   change is kept.

Source against sink, third attempt
   The integral pump carries the same loop, with the replicas' cascodes and switches at the densities
   of code 8 and the series switch replicas at the integral pump's size. The row is met at every
   corner (runs final_tt_25c, trim2_ss and final_ff_m40c). The two pumps draw 0.461, 0.349 and 0.644
   mW at tt_25c, ss_125c and ff_m40c, against 0.427, 0.324 and 0.596 mW before. The other pump rows
   stay met, with the dummy's smallest phase margin at 65.4, 69.0 and 60.1 degrees and the largest
   after-pulse charge at 0.0176, 0.0196 and 0.0126 fC. The change is kept.

   ========  ======  =============  ===========  ======================
   Corner    Before  Second         Third        Set by (third)
   ========  ======  =============  ===========  ======================
   tt_25c    1.26%   not run        0.21%        integral code 3
   ss_125c   3.13%   1.73%          0.86%        proportional code 21
   ff_m40c   0.96%   not run        0.11%        integral code 3
   ========  ======  =============  ===========  ======================

Trim loop margin
   The trim loop was broken at the amplifier's replica input, with 1 MH closing it for the operating
   point and 1 F carrying the test signal onto the gate, at codes 10 and 21 (proportional) and 3 and
   12 (integral), idle, up on and dn on, out at vcm - 0.12 V and vcm + 0.12 V. The smallest margins
   were 88.0, 93.5 and 84.7 degrees (proportional) and 87.9, 90.9 and 86.7 degrees (integral) at
   tt_25c, ss_125c and ff_m40c, with a DC loop gain of 6.6 or more at ss_125c. The amplifier is off
   while the bias is disabled, and its recovery after a calibration pulse was not simulated. A loop
   bench run at ff_m40c (run final_loop_ff) chose band 22, icode 6 and pcode 15 as the CI run did, but
   found no held operating point with vntol at 10 or 100 uV and stopped there. Its deck converges at
   30 uV, with the replicas' middle nodes 1.1 and 1.4 mV above vint and vprop (run by hand on that
   deck), so the loop bench now also tries 30 uV, and last 100 uV with gmin stepping, which converges
   there too. Run again (run final_loop_ff2), it found the held operating point at 30 uV with the
   dummies 0.01 mV from their outputs.

PFD and model benches with the trim loops
   The PFD bench and the model bench were run at ss_125c on the netlists with both trim loops (runs
   final_pfd_ss and final_model_ss) and are compared with the CI run on a clean clone of 58c5a3a. The
   rows keep their status. The PFD bench ran with two workers in place of three and took 1441 CPU s,
   and the model bench took 1379 CPU s.

   ======================================  ==================  ==================
   Figure at ss_125c                       CI run              Trim loops
   ======================================  ==================  ==================
   pfd.pulse_difference_ps, largest        6.32                5.39
   pfd.complement_width_error_ps, largest  14.18               14.12
   pfd.gain_max, largest                   1.227               1.219
   pfd.gain_min, smallest                  0.921               0.911
   model.bw_mhz at N 14, 16, 18            7.54, 7.80, 7.72    7.47, 7.73, 7.66
   model.peaking_db, largest               0.986               0.995
   model.settle_ns, largest                610                 610
   model.kprop_error_pct at N 14, 16, 18   -3.08, 0.31, -1.43  -4.06, -0.65, -2.28
   model.wn2_error_pct at N 14, 16, 18     -2.92, 0.85, 3.70   -3.56, 0.15, 3.13
   model.rj_ps                             1.056               1.063
   ======================================  ==================  ==================

   The trim chose the same bands and codes as before at every N, and the PFD's gain on the two pumps
   fell by 0.004 to 0.010.

Dummy offset, second attempt
   Each load stack of the integral pump's first stage had its source put on vdd through a resistor, so
   that a load's threshold shift reaches the input divided by 1 + gm R. The resistor carries an eighth
   of the code current, 0.375 uA at code 3 to 1.5 uA at code 12 at ss_125c, while at vcm + 0.12 V the
   pair's drains sit only 0.133 V above its tail there (0.567 against 0.434 V at code 3). The output
   source had no resistor, so its gate no longer matched the loads' and the mirror's two sides ran at
   different drain voltages. With 50 kOhm the offset without mismatch at ss_125c rose to 3.43, 7.50
   and 36.4 mV at codes 3, 7 and 12, and the worst over the seeds to 7.51 and 43.4 mV at codes 3 and
   12. With 150 kOhm it read 27.7, 275 and 434 mV without mismatch. The attempt was reverted.

Dummy offset, third attempt
   Each load and the output source sat on five binary resistors, each switched in by its code bit, so
   the resistance fell as the code rose and the drop stayed the same at every code, with bit 0's
   resistor under a load and a sixteenth of it under the output source, which carries sixteen times a
   load's current. Each tail became a stack of four at four times the fins, because with degenerated
   loads its 4 to 64-fin devices set up to 1.6 mV at one seed. With switches sized in binary, the off
   bits' leakage at 125 C and its threshold shifts set up to 1 mV at one seed, so every switch was 2
   fins of 40 nm under a load and 32 under the output source. The proportional pump was left as it
   was. Its draws move with the integral pump's device count, and it read 1.99 to 2.19 mV over the
   seeds at ss_125c in every sizing below.

   ==========================  ===============  ==============  =====================
   Bit 0 resistor, Miller cap  Seeds, ss_125c   Margin, ff      After pulse, code 3,
                                                                7 and 12
   ==========================  ===============  ==============  =====================
   200 kOhm, 48 fF             1.83 to 2.11 mV  52.9 deg        0.0405, 0.0520,
                                                                0.0355 fC (ss)
   300 kOhm, 60 fF             1.88 to 2.45 mV  52.2 deg        0.0437, 0.0624,
                                                                0.0547 fC (ss)
   150 kOhm, 42 fF             1.93 to 2.27 mV  53.0 deg        0.0384, 0.0449,
                                                                0.0243 fC (ss)
   100 kOhm, 36 fF             2.07 to 2.50 mV  52.8 deg        0.0469 fC, code 3
                                                                only (tt)
   ==========================  ===============  ==============  =====================

   The seeds are the worst over the seeds at integral codes 3, 7 and 12, against 5.69 mV before, and
   the margin is the smallest at ff_m40c over integral codes 3 and 12, idle and with dn on, all from
   the sizing script. With 150 kOhm and 42 fF the pump bench read the row at 1.90 and 1.84 mV at
   tt_25c and ff_m40c (runs deg_tt_25c and deg_ff_m40c), with the smallest margin at 60.9 and 53.1
   degrees, but the charge after the pulse at integral code 3 rose to 0.0541 and 0.0583 fC against the
   0.05 fC row (0.0176 and 0.0016 fC before), because the degenerated output stage recovers more
   slowly. A 768-fin pair with stacked output sinks took the margin at ff_m40c to 21.5 degrees with 36
   fF and 36.1 degrees with 72 fF. The attempt was reverted.

Dummy offset, outcome
   The row stays missed at 4.85, 5.69 and 4.70 mV at tt_25c, ss_125c and ff_m40c (runs final_tt_25c,
   trim2_ss and final_ff_m40c), worst on the integral pump at code 3. At vcm + 0.12 V and ss_125c the
   first stage has some 25 mV to spare for degeneration, which cuts the loads' share by less than
   half, and the output stage that must match it then recovers too slowly after a pulse at the low
   integral codes. Offset cancellation, or a wider supply for the first stage, is left for later work.

Loop runs with the trim loops
   In the CI run on a clean clone of 897fa50 the loop bench ran with both trim loops at every corner
   and met every loop row: lock error 2.61, 0.94 and 2.32 ps, static offset 2.06, -0.55 and 1.94 ps
   and agreement 4.4, 8.9 and 7.6% at tt_25c, ss_125c and ff_m40c, against 2.86, 0.54 and 3.15 ps,
   2.33, -0.02 and 2.53 ps and 4.4, 2.6 and 6.1% before. The integral dummy now sits further from vint
   when the PFD is enabled, 20.83, 42.14 and 1.08 mV just before enable in the settling runs and up to
   -12.43 mV in the ten-cycle run at ss_125c, against 0.35 mV at most before, because the runs start
   with uic and the trim loop's 500 fF pole has not settled 20 ns later. The agreement at ss_125c,
   8.9%, is set by the vint response (3.5% on phase), and these runs do not show whether the dummy's
   late settling causes it.

Routed logic
------------

These entries come from the flow bench (bench/flow.py), run by `signoff sim signoff/athryn.toml flow`.
It runs flow/run.sh through OpenROAD-flow-scripts for ASAP7 and times the routed layout with the SS and
FF Liberty, a 5% derate and the parasitics that OpenRCX extracts from the routing.

ABC without a clock target
   ORFS takes ABC's delay target from the first literal period in the SDC, and the SDC names its
   periods by variable, so synthesis ran with no target. flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS to
   1111, the fb period. The routed layout did not change.

Gray register merged with the binary count
   Synthesis merges the top Gray bit with the top bit of the binary count, which hold the same value,
   so the bus is launched from 14 Gray registers and count_q[14]. The SDC bounds the paths from every
   register of u_fb_counter to the synchroniser's first stage, and stops unless that stage holds 15
   registers.

First routed layout
   At a core utilisation of 50% and a placement density of 0.60, the detailed router left 777
   violations after its first pass and none after its fifth. Setup slack was 0.172 ns at the slow
   corner and 0.645 ns at the fast one, and hold slack 0.053 and 0.019 ns. The router took 342 s of the
   551 s run (923 CPU s, two threads).

Utilisation and routing time
   At 40% and a density of 0.50 the router still left 746 violations after its first pass and took
   351 s, with a die of 37.40 um against 33.88 um. Utilisation stayed at 50%.

Hold without repair after the clock tree
   With repair after clock tree synthesis and after global routing skipped (fault flow_no_hold_repair),
   hold slack falls to -0.085 ns at the slow corner and -0.039 ns at the fast one. The register port's
   inputs, with 30 ps of minimum input delay, reach their registers at 95 ps while the clock arrives at
   147 ps.

Crossings of the ranges
-----------------------

The crossings of the specification's ranges (sweeps/crossings.toml, doc/crossings.rst) found these
failures. Each is listed in signoff/pending unless its entry says that it was mended.

Pump and filter decks at the cold crossings
   At ss_m40c the pump's static sweeps and the vcm buffer's trim sweep found no operating point at
   ngspice's tolerances, and at ff_m40c_p12 the filter's hold run stalled at its first hold edge. The
   pump's static sweeps are now repeated with the pump's other option sets, the trim sweep at 30 uV
   and the hold run with gear integration. The filter then runs to its end at ff_m40c_p12 with every
   row met. With the sink trim loops, the pump's sweep at code 31 still fails at ss_m40c at all three
   option sets.

Window monitor at ss_m40c
   The low comparator had an nmos input pair at a common mode of vlo, 0.2185 V, and at ss_m40c a 2-fin
   nmos_lvt carries about 0.1 uA there. The latch nodes had not regenerated by the end of the evaluate
   phase, and the low flag never fell on the trip ramp. The low comparator now has a pmos input pair
   with about 0.45 V of gate drive at vlo, a pmos tail switched by a local clock inverter and nmos
   resets, so its latch nodes reset low. Two inverters on each latch node feed a nor latch. With one
   inverter and a nand latch, the latch's state reached back onto the latch nodes while they sat near
   mid-rail, and at ff_125c_lv the flag answered against its previous decision on three clocks of the
   trip ramp. The high comparator keeps its nmos pair. The lpf bench steps vint 150 mV past each
   threshold and back, and both flags rise and fall at the first reference edge after each crossing at
   the three signed corners and the four crossings (schematic, lpf bench by signoff sim at each
   corner). The monitor's power at tt_25c rose from 0.74 to 0.84 uW.

Ring reach at ss_m40c
   The ring's frequency flattens above vcm when cold, so the reach falls to 0.77 band step against 1.
   Moving the varactors' bias or the vint window moves every band at every corner, and it was not
   tried.

Repairs after the third review
------------------------------

These entries come from the repairs of the loop's third review (doc/design_review.rst, rows 46 to
57). Each names its runs, which were made one bench at a time on the schematic.

Ten-cycle run out of lock before its step
   loop.proportional_ratio read 1.34, 1.31 and 1.19 at tt_25c, ss_125c and ff_m40c. Two causes added
   up. Enabling the PFD lengthens fb's period (2497.5 ps after enable against 2496.1 ps before it at
   tt_25c, 2498.0 against 2494.3 ps at ss_125c), and the reference was placed at the period measured
   before enable, so the error grew 1.42, 3.32 and 0.61 ps a cycle through the warm cycles and on
   after the step. The model of the comparison also started out of lock. It took the run's vint,
   which the uic start leaves 1.40, 0.72 and 1.64 mV above the trim's locked vint, and from there the
   model's error falls 15.7 ps over ten cycles at tt_25c with no step at all. The run now stops again
   four cycles after enable, at the lowest point of the reference, and the reference's remaining
   edges follow its last edge at fb's mean period over the last two cycles, so the error holds
   (-0.22, -0.41 and -0.11 ps a cycle afterwards, printed as loop.warm_drift_ps). Three cycles in
   lock follow before the step. The model starts from the trim's locked vint with the run's vprop,
   since the transistor run is in lock at its own vint. The ratio now reads 1.068, 1.043 and 1.012
   (loop bench's ten-cycle run alone on its own trim at each corner, schematic). The integral ratio
   (0.903, 0.975, 0.959), the counts (16 in every period) and the power are unchanged. The relock
   adds 2.5 ns to the transistor run (918 against 891 CPU s at tt_25c, 793 against 754 at ss_125c,
   1101 against 1112 at ff_m40c, on a loaded machine).

Integral pump's cascodes at an eighth
   The integral pump's switched source node carried 7.3 fF, nearly all of it a cascode sized for the
   proportional pump, so about 5.2 aC per mV of dummy offset reached vint every cycle at code 3. A first
   try at an eighth, before the sink trim loops, left the cascode bias as it was, and the denser
   cascodes took about 75 mV of the DACs' drain voltage (the sink DAC fell to 75 mV at code 16). The
   cascodes are now 32 and 24 fins, and so are their replicas in the reference diode (8 fins) and the
   sink diode (6 fins). The vcasn diode is six one-fin devices in series instead of three, which
   raises vcasn by 50 mV, and the vcasp sink that mirrors it lowers vcasp by 55 mV, so both DACs get
   their room back. The sink copy's cascode is 4 fins, because at 2 fins it lifted the copy's drain
   57 mV above the source DAC's and the trim replica sat 9 mV from out. pump_source_sink reads 0.27,
   0.77 and 0.12% and pump_after_pulse 0.011, 0.013 and 0.011 fC at tt_25c, ss_125c and ff_m40c. The
   integral pump's worst dummy offset fell to 1.90, 2.41 and 1.84 mV, and the proportional pump's
   3.23, 3.27 and 3.16 mV at code 10 now set pump_dummy_offset (pump bench by signoff sim at each
   corner, schematic). The three added devices moved every later seeded draw, so part of the change is
   a different set of samples.

Net charge of a reset-only cycle
   The pump bench drives up and dn high together for a 40 ps pulse in each cycle, with out at vcm and
   the seeded threshold shifts of the dummy offset runs, and reads the net charge of the second cycle.
   The integral pump's charge over its current is the static phase offset that the loop takes to
   cancel it, and pump_reset_offset holds the worst seed to 3 ps. Before the cascodes moved to an
   eighth the worst read 6.23 ps at ff_m40c (code 3, 30.5 aC). It now reads 2.34, 2.25 and 2.27 ps at
   tt_25c, ss_125c and ff_m40c, always at integral code 12 and seed 0 (-34.7, -27.8 and -44.1 aC), and
   -2.81 ps at ss_m40c (pump bench functions run from a script at that corner). Code 12's spread is
   about the same as before the change, and its source has not been found. The proportional pump's net
   charge returns to vcm through R and sets no phase offset, so it is printed and not judged.

Sink trim amplifier at ss_m40c
   With out at vhi at ss_m40c only 0.2125 V lies between out and vdd, and the 16-fin pmos pair took
   about 0.2 V of it, so the four-device tail sat at 9.5 mV in triode with a third of its current and
   the replica sat 3.6 mV from out. A shorter tail stack (2.95 mV) or one longer tail device (3.41 mV)
   barely changed this, because the pair's gate-source voltage and not the tail's saturation voltage
   takes the room. The pair is now 64 fins in both pumps. The integral tail keeps 0.65 of its 0.97 uA
   at vhi and its replica sits 1.75 mV from out. The proportional tail still falls to 1.43 of 6.2 uA
   there, and its replica stays within 0.7 mV of out (DC sweeps of the bias and both pumps at ss_m40c).

PFD drivers of the integral pump
   Cload_upb (1.7 fF) and Cload_dn (1.3 fF) were sized when both pumps were cpump cells, for 64 pmos
   and 48 nmos cancellation fins. With cpump_int the gate load on up exceeded upb's by 36 pmos fins and
   on dnb exceeded dn's by 27 nmos fins, so upb and dn carried 0.6 to 0.7 fF too much, and the
   capacitors scaled with cfactor where gates do not. The PFD now has four more outputs, up_int,
   upb_int, dn_int and dnb_int, which only the integral pump loads. They are driven from up_n and dn_n
   through a 1-fin pass gate and a 1-fin middle inverter into 2-fin output inverters. The capacitors
   are replaced by dummy gates, each a copy of its pump's cancellation device on the lighter line (32
   pmos fins on upb, 24 nmos on dn, 4 pmos on upb_int, 3 nmos on dn_int). Their sources and drains sit
   on a node that two diode stacks in weak inversion hold near vdd/2 (0.352 V at tt_25c), with 20 fF to
   hold it over the edges. The PFD draws 57 nA at rest at tt_25c.

Integral driver skew
   At integral code 3 the pump carries 3.7 uA, and its pulses follow the skew of its own drivers. With
   drivers skewed as the proportional ones are, the integral up and dn pulses read 29.5 and 38.2 ps at
   code 3 at tt_25c. Equal 1-fin drivers gave 33.2 and 34.5 ps and the reverse skew 34.8 and 31.8 ps.
   The integral pairs' complement at code 3 was best with the skewed drivers (-13.3 ps) and grew with
   every other sizing tried, to between -14.0 and -17.8 ps (the bench's measure deck on five cycles,
   run from a script). Equal 2-fin drivers are kept, because they halve the spread of the integral
   difference over the codes and move the integral net width at zero error at code 3 from -7.97 to
   -1.02 ps. Against the fourth attempt, the worst pulse difference went from 7.36, 6.32 and 8.11 ps to
   4.35, 7.73 and 3.08 ps at tt_25c, ss_125c and ff_m40c, the complement from 12.42, 14.18 and 9.94 ps
   to 14.7, 19.08 and 11.5 ps, and the largest slope from 1.345, 1.227 and 1.359 to 1.347, 1.292 and
   1.394 (pfd bench by signoff sim at each corner, schematic, with the integral pump's cascodes before
   they moved to an eighth). Every other PFD row stays met, with the slowest edge at 11.5 ps (up_int at
   ss_125c). The integral pairs' complement falls with code (14.7, 11.7 and 11.1 ps at tt_25c), which
   points at the charge that the pair's source node exchanges at each handover and recovers at 3.7 to
   15 uA, and not at the PFD's edges. pfd_pulse_difference, pfd_complement and pfd_gain_max stay
   in signoff/pending with their five attempts. Each carries out_of_reach in signoff/athryn.toml,
   naming the records of its attempts in doc/attempts, which were written from these notes and the
   pending lists of the commits that each names; so does pump_dummy_offset, with its three.

PFD gain about the lock point
   The bandwidth, peaking, trim errors and jitter were signed with the least-squares slope of each
   pump's net width over +-10 ps, while the small-signal loop sees the slope about the lock's static
   offset. The proportional pump's neighbouring slope between -2 ps and zero reads 1.28 to 1.33 at
   tt_25c, but over +-3 ps about the static offset it averages 1.11 to 1.20 in the PFD bench and 1.19
   to 1.21 at the model bench's trimmed codes, 5 to 9% above the least-squares slopes. The steep
   stretch is narrower than the small-signal loop's swing, so the larger bandwidth that a slope of
   1.36 would give does not appear. The PFD bench and the model bench now take the static offset from
   the first gain run, where the integral pump's net width (with its idle current's share in the
   model bench) crosses zero, and run a second short run at 0, +-1.5 and +-3 ps about it. The model
   takes the local slope for Kprop and omega_n^2 and keeps the least-squares slope in the plant, so
   the settling from 625 ps still sees the large-signal gain (model bench at tt_25c and ff_m40c,
   schematic tables).

Integral code rounding at ff_m40c
   With one nominal gain of 1.18 for both pumps (KP 1319, KI 125), the trim's integral ratio at ff_m40c
   and N = 16 read 5.525, just above the half, so icode was 6 and omega_n^2 read 25.6% high once the
   integral pump's local slope (1.248) was in it (trim_omega_n2 missed). The integral codes there are 3
   to 6, where one code is 17 to 33% of omega_n^2. The targets now carry each pump's own nominal local
   gain, 1.17 for the proportional pump and 1.21 for the integral pump, the means of the local slopes
   measured at tt_25c and ff_m40c (KP 1330 and KI 122 in model/trim.py and rtl/athryn_pkg.sv). On the
   ff_m40c run's tables the model then chooses icode 4, 5 and 3 and reads wn2 errors of -11.3, 4.8 and
   -16.7% (model on that run's saved tables, with the PFD gains measured one code away standing in).
   The tt_25c codes are unchanged. Even exactly on its targets the sampled loop gives 7.5 to 7.8 MHz,
   so the bandwidth centres near 7.6 MHz, and 8 MHz would take Kprop about 5% above 3.8e7.

Gain runs read once
   Each offset of the gain runs is read in one cycle, since a cycle's net width repeats within 0.003
   ps (0.001 ps for the integral pump, up to 0.004 ps a cycle of drift for the proportional pump). At
   ff_m40c the gain runs stalled with a timestep too small at 2 ps and ran only with rshunt at 1 TOhm
   and a 1 ps step, so at a fast cold corner they start with those options. The model bench's PFD runs
   at ff_m40c took 1607 CPU s against about 2100 before, and 653 against about 570 at tt_25c, where the
   local runs cost more than reading once saves.

Header bias in the jitter estimate
   vbp is common to the three headers, so its noise moves the ring's frequency as a control voltage and
   not as three independent stage currents. It is read from a .noise run of the ring at vbp with the
   other ring nodes held, and enters through the ring's gain to vbp, measured with vbp forced through
   1 Ohm (-2.373 GHz/V at tt_25c). The node-noise runs hold vbp as well, so that its noise is counted
   once. Kvp is measured with vint at the locked vint, the pumps' on-time comes from the PFD's pulse run
   at the trimmed codes, and the pumps' noise is referred to the PFD's input through the current times
   the PFD's local gain. At tt_25c model.rj_ps reads 0.710 ps against 0.720 ps before: vbp adds 0.187
   ps and the pumps fall from 0.206 and 0.234 ps to 0.172 and 0.196 ps (model bench, schematic noise).

Spur and settling runs from a computed operating point
   The settling deck and the spur bench's lock run started with uic from the held operating point, so
   the pumps' trim loops and vint were still moving at the PFD's enable (vint about 0.47 mV and the
   integral dummy 12.3 mV off at tt_25c), the phase drifted, and the spur depended on when its record
   began (-83.3 to -90.2 dBc at tt_25c). Both decks now run .tran without uic, with the phase, vint,
   vprop and every node of the held operating point as .ic, which ngspice forces while it solves the
   operating point and then releases. Where that operating point fails, the held operating point's
   option sets are tried in turn. The PFD stays off for 12 ns in place of 20 ns, long enough to time
   the reference path and place the reference on three fb edges. At tt_25c vint lies 0.0003 mV and the
   dummy 0.02 mV from their presets at enable, and the spur's error holds within 0.25 ps after 9
   cycles. The spur bench judges the error from cycle 64 and reads -89.55, -75.14 and -81.52 dBc at
   tt_25c, ss_125c and ff_m40c (spur bench, schematic, before the latest pump and PFD netlists). At
   ff_m40c gear at 5 ps stalls 35 ps after the computed start, and trap at 5 ps carries the run.

Static offset read on a moving tail
   loop.offset_ps was the median of the last 32 cycles once the error held within 2 ps with less than
   1 ps of slope, while the tail still decayed over 35 to 60 cycles, so the reported offsets (2.06,
   -0.55 and 1.94 ps in one CI run) lay up to 1.5 ps from the tails' end values. The offset is now the
   median of the last 32 cycles where they hold within 0.25 ps with little slope, and otherwise the end
   value of one exponential decay fitted to the settled tail, which must lie within 1.5 ps of the last
   error. A tail that is no clean decay is refused, and the run goes on to its next chunk. The limit of
   1.5 ps keeps an early fit close to the end, because the tail's time constant falls as the loop nears
   lock (49 to 35 cycles at tt_25c). From the computed start the model's own step response settles and
   holds by cycle 240 to 272, so the settling run's bound rose from 256 to 320 cycles. On a settling
   run at tt_25c (committed tables' preset, run from a script) the stop came at cycle 224 with a lock
   error of 4.44 ps and a fitted offset of 0.87 ps, where the old median read 3.17 ps.

Edge decks that stall at ff_m40c
   At ff_m40c the ref flop's q stage .noise deck found no operating point with the plain options, with
   rshunt at 1 TOhm or with gminsteps=0, and the dn predriver's and dn driver's trip sweeps none with
   the plain options. Each failed attempt spent 224 to 260 CPU s on a transient operating point. Each
   of these decks now starts at that corner with the option line that carried it. By hand at ff_m40c in
   band 22 the edge decks took 235 CPU s against 1457 before, with every stage's figure unchanged.

Settling deck's step
   The settling deck runs at a 5 ps maximum step (tstep 5 ps, so tmax 5 ps) and takes 1412 to 2629 CPU
   s a run in CI. The step was studied at tt_25c on the committed tables' preset (a script outside
   signoff on the netlist of the CI run of bc9d3cd, 40 cycles after the PFD's enable, so through the
   625 ps step, each run compared cycle by cycle with a 2 ps trap run of the same deck, which took 944
   CPU s; these runs had no start-up file setting ngspice to one thread, as signoff's has, so their CPU
   figures compare with each other only). The 5 ps gear run took 631 CPU s and lay within 0.105 ps of
   phase error and 0.0007 mV of vint of the 2 ps trap run. Every larger maximum step tried (10, 20 or
   50 ps, as tmax with tstep at 5 ps or as tstep itself, with gear and with trap) stopped with a
   timestep too small at node ref, 0.05 to 9.4 ns after the computed start. At ff_m40c in CI, gear at 5
   ps stops the same way 35 ps after the start and trap at 5 ps at 13.8 ns, so that corner runs trap at
   3 ps. Two candidates were taken out in copies of the deck, one run each, as diagnostics only: with
   the window monitor removed the 10 ps gear run went through in 406 CPU s and lay 0.228 ps and 0.0007
   mV from the 2 ps trap run; with the reference's feed resistor at 10 kOhm in place of 1 kOhm it went
   through in 459 CPU s and lay 2.9 ps and 0.028 mV away, since the slower edge moves the PFD's timing.
   One run each does not show a cause, and the reference of the comparison was a trap run while the
   runs compared were gear, so these differences hold both the step's error and the methods'. The deck
   keeps its 5 ps step. A larger step needs a breakpoint ahead of each reference and fb edge, which
   ngspice does not set for a source altered in a stopped run; that was not built.

Settling deck at 10 ps
   The stalls at 10 ps above came from vmon's latches, which started at their metastable point (Monitor
   latches at their metastable point). With the latches resolved, `make step-check` at tt_25c ran the
   settling deck's first 80 ns with gear at 10 ps through, within 0.047 ps of phase error and 0.0009 mV
   of vint of the 2 ps trap run over 23 cycles, in 319 s of CPU against 629 s. The same 80 ns from the
   same start, run side by side with the bench's functions from a script, took 330 s with gear at 10
   ps and 411 s with gear at 5 ps. `make spur-check` at tt_25c read the spur as -90.66 dBc with gear at
   10 ps against -90.56 dBc with trap at 2 ps, with offsets of 0.64 and 0.65 ps, in 964 s of CPU against
   2192 s. The settling and spur lock runs now start with gear at 10 ps and fall back to gear at 5 ps,
   then trap at 5 and 3 ps, where ngspice stalls. ss_125c and ff_m40c were not run at 10 ps outside CI.
   The PFD bench's deck at codes 7 and 16 at tt_25c, run once outside signoff with gear at 10 ps and
   chgtol at 1e-17 C, took 168 CPU s (336 s at 2 ps in the CI run of 419bbe6, beside other runs), and
   against that run's record moved the pulse widths by up to 0.16 ps and the steering pairs' overlaps
   by up to 0.32 ps, which is several percent of the 2 ps offset steps that the gain rows read, so the
   PFD decks keep their steps.

CI time, fifth attempt
   The CI run of 9d7ab3a on a clean clone did not end within CI's 120 minutes. Its model bench at
   ff_m40c, no longer stopped by its PFD edge transient, went on to the edge decks. A CI run on a clean
   clone of 46e1bd4 (every deck at ff_m40c started with the options and step that carried it there in
   the run of bc9d3cd, the held operating point with vntol at 1e-4, the settling and lock runs with trap
   at 3 ps, the PFD bench's and the model bench's PFD decks with the shunt, the half step and vntol at
   1e-4; the model bench at normal priority at ff_m40c; the lpf bench's monitor runs beside its other
   runs; the router on four threads) showed two faults and was stopped after 104 minutes of its spec
   check. First, the model bench's PFD edge decks at ff_m40c (the trip sweeps of the ref flop's s2 and q
   stages, the up predriver and driver and the fb flop's s2 and q stages, and the .noise decks of both
   s2 stages) failed with each of the first three option lines, about four CPU minutes each, before
   '.option gminsteps=0 vntol=1e-4' carried them: 24 failed attempts. Each now starts with that line
   there. Second, with the model bench at normal priority beside the loop and spur benches, the
   processes at normal priority outnumbered the cores, and the lpf bench's flag run, under nice 19,
   waited past its 3600 s wall-clock limit at every corner, so the lpf rows failed. Each ngspice and
   Icarus run is now limited by its own CPU time (setrlimit), not by the wall clock, and the model
   bench runs at nice 10 again. In the run of 46e1bd4 the spur benches took 1236, 1895 and 2195 CPU s
   (1060, 1767 and 2910 before) and the loop benches 3609, 3100 and 4603 CPU s (3373, 2832 and 4838);
   the loop bench's settling run at ff_m40c started 12 minutes after the spec check did, against 18.
   A CI run on a clean clone of e1ebe44 (with those two mends) showed a third fault: at ff_m40c the
   up predriver's and up driver's DC trip sweeps stalled with every option line near 0.35 V on the up
   flop's s1 node, and the dn predriver's with the line that had carried it before, so the model
   bench's jitter estimate could not finish there. The PFD bench's netlist had changed (the integral
   pump's own drivers and dummy gates) since those lines were chosen. Those four stages' trip points
   at ff_m40c now come from a slow ramp in a transient from rest, as the dividers' and the buffer's do,
   and any PFD stage whose sweep fails with every line falls back to the ramp. Run alone outside
   signoff on that run's netlist at ff_m40c, the ramps gave 0.332, 0.358, 0.357 and 0.354 V (up
   driver, up predriver, dn predriver, dn driver) in about 50 CPU s each, and the .noise decks of the
   up driver and both dn stages ran with '.option gminsteps=0 vntol=1e-4'; the up predriver's .noise
   deck found no operating point with that line, and the other lines were not all tried. No whole CI
   run was made after these mends.

Up predriver's .noise deck at ff_m40c
   In the CI run of 6e3ddc3 on a clean clone the model bench at ff_m40c stopped at the up predriver's
   .noise deck, its input held at the ramp's trip point of 0.358 V, so the jitter rows there had no
   figure and the run failed. Run alone outside signoff on that netlist, every option line with
   gminsteps=0 (vntol at 1e-5 or 1e-4, with or without rshunt at 1 TOhm) and '.option gmin=1e-15
   rshunt=1e10' ended with every node at NaN after source stepping. Cause: with gmin stepping off, the
   Newton iterations from the all-zero start ran away on the chain of stages that sit near their trip
   points together (the predriver's output and, through it, the proportional and integral drivers' free
   nodes). Fix: '.option vntol=1e-4', which keeps ngspice's gmin stepping, found the operating point in
   23 CPU s; a second run with gminsteps=0 and a .nodeset of up_n and up_pass at vdd/2 found the same
   one in 3.5 CPU s, its output noise within 0.2% of the first at every frequency. The deck starts with
   that line at ff_m40c, and the line ends every PFD deck's list of options at every corner. The model
   bench alone at ff_m40c (signoff sim, one corner) then ran through in 2723 CPU s with a jitter of
   0.528 ps and every binding row met; bandwidth_tight, a stretch row, read 6.70 MHz at N = 18 against
   6.8.
   The CI run on a clean clone of fd4dfa1, which carries this line, ended in SIGNOFF OPEN in 5366 s of
   wall time and 39746 CPU s, with a jitter of 0.528 ps at ff_m40c (model bench).
   The CI run on a clean clone of 4330c94, which adds the out_of_reach records, ended in SIGNOFF OPEN
   in 4826 s of wall time and 35539 CPU s, and the spec table, the README's tables and the
   datasheet's jitter, spur and power tables read from it equal those of fd4dfa1.

Spread-spectrum mode, first part
--------------------------------

Idle tones of a one-bit dither
   With one LSB of dither on the first stage of the 22-bit MASH 1-1, the modulator's lines at fixed
   fractions read -44.5 to -45.4 dBc at every corner and N, at fractions that are ratios of small
   numbers (3/25 of a step gives lines at 16 MHz that the loop passes). Cause: the first stage's
   residue stays nearly periodic, and the second stage turns it into lines. A one-bit dither on both
   stages gave -45.2 dBc at 3/25. Fix: four LFSR bits a cycle (0 to 15 LSB) on the first stage. The
   model's worst line then reads -54.1 to -57.4 dBc with ideal steps (model on the committed block
   tables, linear sampled loop, every a/b with b up to 32 between -100 and -5000 ppm). The plan's one-bit
   dither does not keep fixed fractions free of idle tones.

Alternating step errors from the retiming flops
   With the retiming flops clocked straight from the ring's nodes, the step errors alternated by
   +-2.3 ps (tt_25c, N 16, transistor ring), and every +1 period was 2.1 to 2.4 ps off. Cause: the
   ring's edges take 38.7 ps from 10 to 90%, and a TSPC flop's true output (x discharged through its
   clocked 1-fin nmos) and its complement (s2 discharged, then x charged) answer a slow clock edge
   differently. Equal output inverters with a 2-fin pull-up on the complements first brought ideal-clock
   runs to +-0.7 ps but left unequal slews into the selector. Fix: a two-inverter buffer on each ring node
   inside retime, equal output inverters for all six phases and a 3-fin nmos in mid's inverter. The steps
   then read 0.16 to 0.29 ps at N 16 and up to 0.45 ps at N 14 at tt_25c, and up to 0.68 ps at ss_125c.
   The rest still alternates with a size that changes with the corner, so ssc_step_error stays pending.

A -2 code moved in two fb periods
   In the divider bench a -2 code moved once in its own fb period and once in the next. Cause: the
   ngspice ADC bridge's default delay of 1 ns put the bench's code change between the selector's two move
   slots, two and four selected cycles after fb's rise. Fix: 1 ps on the bridge, 5 ps on the state
   machine and 10 ps edges on the DAC bridge. This concerns the bench only, since the logic registers the
   code on fb's edge.

Timestep too small in the fractional decks
   ngspice stopped with "timestep too small" on a kit inverter's inner node and, with no cause given, in
   the ring decks 5 to 33 ns into the run. At tt_25c four of the six ring runs needed a second or third
   attempt. Each run is therefore repeated with the next of four option lines, and the bench reports every
   run that still fails. The cause was not found.

Fractional deck at ff_m40c
   At ff_m40c the fractional deck stops 1.4 to 2.3 ns into the run with every option line, gear included,
   while the ring starts after its kick. The same deck without the code's bridges stops there too, on
   vint. These runs were made before the selector's nets carried wire loads. In the CI run on a clean
   clone of 38e51eb, with those loads, every fractional run at ff_m40c started, and the one that failed
   there did so for another cause (next entries). The stops were not traced further.

Spread-spectrum datapath timing
   The flow gave -0.458 ns of setup slack at the slow corner with the first modulator, whose two 22-bit
   accumulators and dither lay in one fb_clk path against the SDC's 1.111 ns fb period. Each accumulator
   was given a cycle of its own, but one 22-bit ripple adder still takes 0.9 to 1.0 ns at SS, and
   carry-select rewrites were flattened back into ripple chains by synthesis. Fix: the datapath is held at
   its restart values while the search runs fb_clk fast and moves only in lock, at 400 MHz, so the SDC
   gives it two fb_clk periods. The flow then gave +0.181 ns of setup and +0.016 ns of hold slack (flow
   bench at tt_25c on a working copy of this tree).

Plant cases that drifted by whole fb periods
   The logic bench's plant cases first drove fb_clk from the plant's fb period, which leaves out the step
   code, so fb drifted by 37 ns over half a profile. Fix: fb_clk follows the plant's own fb edges in those
   cases.

Jump of the selector when the mode is switched off
   Lowering ssc_en away from position 0 returns the selector to phase 0 at once, a phase step of up to
   5 T0/3 with a possible cut pulse. Fix: the logic tracks the position modulo 6, sends the codes that
   step it back to 0 the shorter way and drops ssc_en after them. A reset still drops it at once, and a
   calibration follows.

The new cells in the top
   With the retiming chain, the selector and the dummies in spice/athryn.sp, the ring bench at every
   corner and the loop bench at tt_25c met every row (runs on a working copy, outside CI), but the loop
   bench took 5854 CPU s against 3423, and three of the twelve node-noise decks of the jitter estimate
   at tt_25c found no operating point. The ring decks at ff_m40c (bands 14 and 21) and one duty seed
   needed new option lines too. The top therefore keeps div2 into div789 until the noise decks hold the
   new nodes, and the cells are judged in the divider bench alone.

Wire loads on the ring's nodes
   Once node1 and node2 became ports of the ring, spicelint found the top's ring_node1 and ring_node2
   without wire loads. Their wires moved from inside ring.sp to the top and to every bench deck that
   instantiates the ring, so each node still carries one wire as before.

Flow bench past its time-out
   In the CI run on a clean clone of 38e51eb the flow bench, under nice 19, waited for cores behind the
   divider benches' fractional runs and passed its 90-minute time-out, so the logic's slack rows had no
   value and the planted hold fault could catch nothing. The ring, lpf and logic benches ended after 66
   to 73 of their 90 minutes in the same run. Fix: 60 minutes each for the flow, ring, lpf and logic
   benches, which signoff's patience triples. The run took 7025 s of wall time and 50126 CPU s.

A -2 taken before ssc_en
   In the same run the divider bench's run of mismatch seed 2 at ff_m40c saw four fb edges before ssc_en
   rose, two of them while the ring started, against two in every other run. The bench's code sequence
   stepped on each of them, so its first -2 came while ssc_en was still low and was never made, and the
   bench stopped with too few codes. Fix: six zeros lead the codes, and the run is long enough for four of
   them after ssc_en. That run alone at ff_m40c, on the same netlist outside signoff, then read every code
   (four of -2 and two of +1) with the phases in order, in 311 CPU s.

CI past its 120 minutes
   The CI run on a clean clone of b56c837 took 12655 s of wall time and 90439 CPU s (1507 minutes), so
   CI's own run of the same commit stopped at its 7200 s. Its benches took 1.4 to 1.8 times the CPU of
   the same benches in the run of 38e51eb, with no deck changed between them but the divider bench's
   six leading zeros, and the machine's load stood at 55 to 66 runs on 8 cores through most of it.
   Two causes were found. First, every bench's runs started at once beside each other: eight copies of
   one divider deck side by side took 27.3 CPU s each and forty took 32.2 s, against 22.5 s alone, and
   the same deck alone took 27.2 s half an hour later, so the machine's own speed also moves by about a
   fifth. Second, the loop and spur benches each measured the same block tables at every corner, and
   28 of the loop bench's decks and three of its divider counts were the model bench's as well (41
   keys held by more than one bench at tt_25c). Fix: every ngspice, Icarus and flow run takes one of
   as many slots as the machine has cores, and a batch run is keyed by its deck and the files that it
   names, so the first bench to ask runs it and the others take its log and data.

   In the CI run on a clean clone of a98043d, in which every run queued for a slot, the loop benches
   were still measuring their tables 31 minutes in, each short run waiting behind the PFD bench's
   ten-minute runs or behind the model bench's runs of shared decks. The loop and spur benches' block
   runs and the settling runs now never wait for a slot, a run that such a bench waits for in the
   store turns urgent, and the ten-cycle and spur lock runs queue like the other runs four nice steps
   below the settling runs. In the CI run on a clean clone of 9d547f3 (runs of the loop and spur
   benches never waiting) the settling runs started 13.5, 15.5 and 19 minutes in at tt_25c, ss_125c
   and ff_m40c, the spur bench at tt_25c took 1523 CPU s against 2012 and its lock run 1149 s against
   1250, and the ten-cycle run at ss_125c 1066 s against 1160. The ten loop and spur runs then held
   the machine at about 0.8 of a core each and starved every other bench, so that run was stopped at 39
   minutes, when the spur bench at tt_25c was the only bench that had ended.

   The CI run on a clean clone of 42ef4b8 (the settling runs beside the slots, the ten-cycle and spur
   lock runs queued at nice 4 below their bench) was stopped at 7200 s, where CI stops, 115.6 minutes
   into its spec check. By then the loop benches had ended after 57, 77 and 97 minutes at ss_125c,
   tt_25c and ff_m40c with 4365, 5632 and 6758 CPU s (5571, 6681 and 8373 in the run of b56c837), their
   settling runs taking 2386, 3132 and 3947 s (2888, 3838 and 4791). The spur benches took 1457, 2540 and
   2956 CPU s (2012, 3495 and 4180), the flow 2303 s and ended after 55 minutes (152 before), and the
   logic, lpf, PFD, duty at tt_25c and ff_m40c and four of the six ring runs ended too. The benches that
   had ended took 40451 CPU s against 50046 for the same benches before, 19% less. The model, divider
   and pump benches at every corner, the duty bench at ss_125c and the ring bench at ss_125c and ff_m40c
   were still running, the model benches at about half of their decks and the divider benches with 7
   of their 18 fractional runs ended, because the queued runs shared the cores left by the loop and spur runs. At
   the same share the whole spec check needs about 68000 CPU s, which 8 cores take about 142 minutes to
   run. With the four minutes of set-up and tests before it and the faults' 15 after it, the spec check
   has about 100 of CI's 120 minutes, so on this machine its CPU must fall by about 30%. The model bench
   holds the longest chain of queued runs, so it is the one to give free slots first.

   The eighth attempt cut the work rather than the waiting. In the CI run of 42ef4b8 the settling run
   and the spur bench's lock run at ff_m40c ran with trap at 3 ps (3947 and 2607 CPU s), because gear at
   5 ps stalled at their start (Monitor latches at their metastable point, below), and the lock runs at
   ss_125c and ff_m40c were judged 160 and 128 cycles after enable against 64 at tt_25c. The divider
   bench now submits its integer and fractional runs at once, where it ran the integer sweep first and
   the fractional runs two at a time, and the pump bench its measurements and seeds, where it ran them
   one after another. The model bench (ATHRYN_PRIORITY=first), the ten-cycle and spur lock runs and the
   divider's fractional runs take free slots before the other queued runs, and make test runs one pytest
   a test file side by side, 108 s against 261 s for the suite in one process. In the CI run on a clean
   clone of a009bba the settling run at ff_m40c ran with gear at 5 ps in 4245 CPU s, no less than trap
   at 3 ps before, and the loop benches took 4442, 5342 and 6890 CPU s at ss_125c, tt_25c and ff_m40c.
   The 18 fractional runs held most of the slots for the first hour and the model benches, waiting
   beside them with two runs each, left the benches at nice 19 few slots, so that the pump bench at
   tt_25c was still at its DAC table and the ring benches in their band sweeps about 130 minutes into
   the spec check, and that run, too, passed CI's 120 minutes, with 11713 s of wall time and 80196 CPU
   s, the spec check taking 10592 s and the faults 959 s. Its lock runs also placed the reference at the
   static offset of the blocks' PFD runs, to spare the settling from zero to the offset, but the error
   moved from -2.9 to -1.3 ps at ss_125c and from 2.4 to 1.5 ps at ff_m40c over the first 40 cycles,
   with vint, and came back over the next 150 or so, and the bench then stopped on a Python error once a
   judgement had failed. The lock run places the reference on fb again, as in the run of 42ef4b8. The
   KLU solver was tried again on the first nanoseconds of five decks, side by side with the default
   solver, and read 0 to 22% less CPU, once 7% more, so it was not adopted. A 2 ps step with the shunt
   in place of 1 ps for the PFD decks at ff_m40c halved their CPU (369 s alone against 684 s in the run
   of 42ef4b8, codes 3 and 10) but moved the integral pump's up width by up to 0.9 ps, so they keep 1
   ps.

   The same code, with the spur bench's lock run placing the reference on fb as in 42ef4b8, ran again
   on a clean clone of 419bbe6 on a machine of 8 AMD EPYC cores, and took 10274 s of wall time and
   75050 CPU s, the spec check 9504 s and the faults 644 s, with every failed row on the pending list
   (SIGNOFF OPEN). The model bench at ff_m40c ended last, on its noise runs. The benches reported
   69188 CPU s: loop 16731 (settling runs 2594 to 4109, ten-cycle runs 1176 to 1660), divider 15261,
   of which the 18 fractional runs took 14372 (541 to 1089 each), PFD 9338 (4762 at ff_m40c with its
   1 ps step), model 9235, spur 7276 (lock runs 1286 to 2363), pump 3560, duty 2038, ring 1989, flow
   1912, lpf 1115 and logic 733. The fractional deck at N 14 at tt_25c, run again by itself at nice -10
   while that CI run went on (so taking one of its cores for 14 minutes), took 866 CPU s against 909
   to 1037 s for the three N 14 decks in CI, so sharing the cores costs a tenth at most and the work
   itself sets the time. To end within CI's 7200 s the spec check must fall to about 49000 CPU s, a
   third less. The spur and settling runs use one deck, and measuring the spur on the settling run,
   once its error has held within 0.25 ps, would save the lock runs but lengthen every settling run
   by that hold and the record, about 3000 CPU s less in all (an estimate, not run). No cut of a third
   that keeps every row in CI has been found.

   The ninth attempt starts the settling and spur lock runs with gear at 10 ps (Settling deck at 10
   ps). The CI run on a clean clone of c1f6a62 took 9356 s of wall time and 67696 CPU s, the spec check
   8600 s and the faults 639 s, with the same six rows failed, each on the pending list (SIGNOFF OPEN).
   Every settling and lock run went through at 10 ps. The settling runs took 1794, 2339 and 3082 CPU s
   at ss_125c, tt_25c and ff_m40c (10015 s in all before, 7215 s now) and the lock runs 1555, 777 and
   1813 s (5978 s before, 4145 s now), and the benches reported 62264 CPU s against 69188: loop 14098,
   divider 15224, model 8561, PFD 8570, spur 5235, pump 3281, flow 1920, duty 1903, ring 1814, lpf 1014
   and logic 644. The PFD bench and the model bench at ff_m40c ended last, the model bench after its
   noise deck of the fb flop's q node had again failed its operating point with the first option line
   and run with the second, as in the run of 419bbe6. The machine's own speed moves more than any cut
   so far: the mismatch seed 2 deck of the fractional divider at ff_m40c, which took 311 CPU s alone on
   the day of the run of 38e51eb, took 610 s alone on this day, on the same netlist.

   The tenth attempt takes the 18 fractional runs out of CI's signoff run. They judge the
   spread-spectrum mode's retiming chain and selector, which the specification leaves to later work,
   and the plan builds that mode once every row of the specification is judged in CI. They now form
   the fraction bench of sweeps/sweeps.toml (make ssc-divider), which at tt_25c gave the figures of
   the CI run of c1f6a62 again in 4528 CPU s. No row reads the divider bench's integer runs, so
   signoff no longer starts that bench. The PFD bench submits its seven jobs at once, and the model
   bench, its noise and edge runs and the duty bench run up to six decks side by side in place of two
   or three. The detailed router takes eight threads in place of four, since the flow fault runs
   alone after the spec check, and the flow at tt_25c kept its slack (0.181 and 0.016 ns) with no
   violation. A CI run on a clean clone of d2de131, with these changes alone, held about 18 runs on 8
   cores for its first 50 minutes, while the loop and spur benches' block and settling runs ran beside
   the slots, and its PFD benches had taken 9443 CPU s when it was stopped 6100 s in, with the ring,
   duty, pump, PFD and model benches still running. The loop and spur benches now take free slots
   first, as the model bench does, and nothing runs beside the slots in CI. The CI run on a clean
   clone of 42c4312 took 5883 s of wall time and 45069 CPU s, the spec check 5257 s and the faults 504
   s, with four rows failed, each on the pending list (SIGNOFF OPEN). Its benches reported
   41042 CPU s: loop 10533 (settling runs 1524, 1730 and 2069 s at tt_25c, ss_125c and ff_m40c,
   ten-cycle runs 3567 s in all), PFD 8600, model 6631, spur 5257, pump 3271, flow 2234, duty 1489,
   ring 1327, lpf 978 and logic 722. The settling runs took about a quarter less CPU than in the run of
   c1f6a62 on the same decks, with no run beside them. Every bench ended 5218 to 5256 s into the spec
   check. The niced benches' long PFD, logic and flow runs took every slot in the first seconds, before
   the loop, spur and model benches had their first decks ready, and their many queued requests took
   most of the slots that freed after, so the settling runs started about 37, 49 and 60 minutes in at
   ss_125c, ff_m40c and tt_25c, against 13.5 to 19 minutes before. CI ends within its 7200 s on this
   day's machine by 1317 s, less than the factor of two by which the machine's speed has moved between
   days.

   Two solver settings were tried on the first 8 ns of the N 16 fractional deck at tt_25c before the
   move and not adopted. KLU took 92.8 CPU s against 89.9 s with the default solver, and xtrtol at 7,
   which keeps trtol at its default where the deck's XSPICE code table would set it to 1, took 105.5 s.
   A profile of the same deck put about 60% of the time in the BSIM-CMG model's evaluation and
   Jacobian load, so the work is the device count times the time points, which the 2 ps step sets.

Monitor latches at their metastable point
   At ff_m40c the settling deck stalled with a timestep too small on the reference node 35 ps after its
   computed start with gear at 5 ps, and trap at 5 ps stalled near 14 ns, so the settling and lock runs
   there took trap at 3 ps. Cause: the held operating point left both set-reset latches of vmon at
   their metastable point, with q and qb at 0.336 V at ff_m40c, and they resolved at the start of every
   run that began there, kicking the reference node that clocks vmon through its 1 kOhm. Nodesets on q
   and qb did not move the operating point, which ngspice reaches by source stepping. Fix: the
   operating point's latch nodes are replaced by the resolved state with both flags low, as in lock
   (resolved_monitor in bench/transistor_loop.py). With that state the deck ran its first 30 ns with gear
   at 5 ps in 105 s of CPU against 222 s with trap at 3 ps (the deck of the CI run of 42ef4b8, outside
   signoff), and the settling and lock runs at ff_m40c start with gear at 5 ps, as at the other corners. In the CI
   run on a clean clone of a009bba they ran through with it at every corner, the settling run at ff_m40c
   in 4245 CPU s.
