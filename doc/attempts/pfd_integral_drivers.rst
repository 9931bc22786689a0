PFD, fifth attempt: the integral pump on its own PFD drivers, with dummy gates
==============================================================================

Record written from doc/design_notes.rst, PFD drivers of the integral pump and Integral driver skew
(commit 965b29a), and the pending rows of that commit.

Change: the PFD gained up_int, upb_int, dn_int and dnb_int, driven from up_n and dn_n through a 1-fin
pass gate and a 1-fin middle inverter into equal 2-fin output inverters that only the integral pump
loads; the balancing capacitors became dummy gates biased near vdd/2.

Figures (pfd bench by signoff sim at each corner, schematic, with the integral pump's cascodes before
they moved to an eighth):

- pfd_pulse_difference: 4.35, 7.73 and 3.08 ps at tt_25c, ss_125c and ff_m40c against 5 ps; skewed
  integral drivers read 8.69 ps at code 3 at tt_25c.
- pfd_gain_max: 1.347 at tt_25c and 1.394 at ff_m40c against 1.3, at integral code 3; ss_125c 1.292.
- pfd_complement: 14.70, 11.74 and 11.10 ps at tt_25c, 19.08, 16.02 and 15.22 ps at ss_125c and 11.50,
  8.68 and 8.26 ps at ff_m40c (codes 3, 7 and 12 with 10, 16 and 21) against 5 ps; no driver sizing
  tried went below 13.3 ps at code 3 at tt_25c.

In the CI run on a clean clone of fd4dfa1, with the cascodes at an eighth and the sink trim loops, the
rows read 7.77, 6.65 and 8.59 ps, 1.375, 1.297 and 1.414, and 14.08, 18.78 and 11.62 ps.

Outcome: kept; the three rows missed, pfd_gain_max met at ss_125c alone.
