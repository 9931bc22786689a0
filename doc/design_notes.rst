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
