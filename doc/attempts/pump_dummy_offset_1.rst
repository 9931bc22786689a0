pump_dummy_offset, first attempt: two-stage dummy amplifier
===========================================================

Record written from doc/design_notes.rst (the two-stage dummy amplifier, and Integral pump's
cascodes at an eighth) and the pending rows of the CI runs named there.

Change: the dummy amplifier of each pump became two complementary five-transistor stages whose tails
follow the code (commit 75d06fc). The netlists keep this attempt.

Figures (pump bench, schematic, worst of 8 seeds against 1 mV):

- 4.85, 5.69 and 4.70 mV at tt_25c, ss_125c and ff_m40c, worst on the integral pump at code 3, with
  the integral pump's cascodes sized for the proportional pump (CI run on a clean clone of 897fa50).
- 3.23, 3.27 and 3.16 mV, worst on the proportional pump at code 10, after the integral pump's
  cascodes moved to an eighth with 64-fin trim pairs; the integral pump reads 1.90, 2.41 and 1.84 mV
  (CI run on a clean clone of fd4dfa1 for the first three figures, signoff sim at each corner for
  the last three).

Outcome: missed at every corner; kept, as the two later attempts were reverted.
