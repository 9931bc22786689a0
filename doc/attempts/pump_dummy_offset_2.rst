pump_dummy_offset, second attempt: fixed resistors under the loads
==================================================================

Record written from doc/design_notes.rst, Dummy offset, second attempt (commit 1e89ce4).

Change: each load stack of the integral pump's first stage had its source put on vdd through a
resistor, so that a load's threshold shift reaches the input divided by 1 + gm R. The output source
had no resistor.

Figures (integral pump at ss_125c, sizing runs, schematic): with 50 kOhm the offset without mismatch
rose to 3.43, 7.50 and 36.4 mV at codes 3, 7 and 12, and the worst over the seeds to 7.51 and 43.4 mV
at codes 3 and 12; with 150 kOhm it read 27.7, 275 and 434 mV without mismatch.

Cause: at vcm + 0.12 V the pair's drains sit only 0.133 V above its tail at ss_125c, and the output
source's gate no longer matched the loads'.

Outcome: reverted.
