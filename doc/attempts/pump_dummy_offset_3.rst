pump_dummy_offset, third attempt: switched resistors and stacked tails
======================================================================

Record written from doc/design_notes.rst, Dummy offset, third attempt (commit 1e89ce4).

Change: each load and the output source of the integral pump's first stage sat on five binary
resistors switched in by the code bits, so that the drop stayed the same at every code; each tail
became a stack of four at four times the fins; every switch was 2 fins of 40 nm.

Figures: with a 150 kOhm bit-0 resistor and 42 fF of Miller capacitance the pump bench read the row at
1.90 and 1.84 mV at tt_25c and ff_m40c (runs deg_tt_25c and deg_ff_m40c, schematic), and the sizing
script 1.93 to 2.27 mV over the seeds at ss_125c, against 1 mV. The charge after a pulse at integral
code 3 rose to 0.0541 and 0.0583 fC against the 0.05 fC row of pump_after_pulse.

Cause: the degenerated output stage recovers more slowly after a pulse; a 768-fin pair with stacked
output sinks took the phase margin at ff_m40c to 21.5 to 36.1 degrees.

Outcome: reverted.
