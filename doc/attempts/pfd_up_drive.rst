PFD, second attempt: up drive of fourteen and sixteen fins
==========================================================

Record written from doc/design_notes.rst, PFD drivers for the cancellation load, and the offset's
second attempt (commit 75d06fc), and the pending row of pfd_gain_max, which numbers it second.

Change: up's output inverter at fourteen and sixteen fins in place of sixteen and eighteen.

Figures (pfd bench, schematic): the largest gain slope read 1.296 at ff_m40c against 1.3, but up's
edge read 14.97 ps and the width error of up against upb 6.38 ps at ss_125c against 5 ps. A 9-fin upb
pmos met every row at tt_25c and ss_125c, but its pfd deck found no operating point at ff_m40c.

Outcome: not kept.
