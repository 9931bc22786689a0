PFD, first attempt: drivers resized for the cancellation load
=============================================================

Record written from doc/design_notes.rst, PFD drivers for the cancellation load, and the offset's
second attempt (commit 75d06fc), and the pending row of pfd_gain_max, which numbers it first.

Change: the up output inverter became 16 pmos and 18 nmos fins for its 9.0 fF of pump gates, the upb
inverter 8 and 6 fins and the dnb inverter 7 and 7, slowing those edges to 7 to 9 ps at tt_25c.

Figures (pfd bench, schematic): at ff_m40c the integral pump's largest gain slope rose to 1.310
against 1.3 (pfd_gain_max); at ss_125c up's slowest edge fell from 16.1 to 14.1 ps and the width error
of up against upb, as the complement row then read it, from 6.48 to 5.6 ps against 5 ps. Stronger up
drive (22 to 28 pmos fins) took the largest slope to 1.33 and 1.35 at tt_25c and ff_m40c.

Outcome: kept; pfd_gain_max and the complement missed.
