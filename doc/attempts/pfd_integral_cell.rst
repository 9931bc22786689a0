PFD, fourth attempt: the integral pump on its own cell
======================================================

Record written from signoff/pending of commit 6a38198 and doc/design_notes.rst, Integral driver
skew, which compares the fifth attempt against this one.

Change: the integral pump became its own cell, cpump_int, with its steering path at an eighth of the
proportional pump's.

Figures (pfd bench by signoff sim at each corner, schematic):

- pfd_pulse_difference: 7.36, 6.32 and 8.11 ps at tt_25c, ss_125c and ff_m40c at integral code 3
  against 5 ps; codes 7 and 12 and the proportional pump at most 2.5 ps.
- pfd_gain_max: 1.345 and 1.359 at tt_25c and ff_m40c (proportional pump at code 10) and 1.310 (integral
  pump at code 3, ff_m40c) against 1.3; ss_125c at most 1.227.
- pfd_complement: 12.42, 7.94 and 6.84 ps at tt_25c, 14.18, 9.06 and 8.26 ps at ss_125c and 9.94, 6.40
  and 4.92 ps at ff_m40c (codes 3, 7 and 12 with 10, 16 and 21) against 5 ps.

Outcome: kept; the three rows missed.
