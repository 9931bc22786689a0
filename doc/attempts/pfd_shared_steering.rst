PFD, third attempt: the integral pump at code 3 on the shared steering path
===========================================================================

Record written from signoff/pending of commit 6a38198 (rows pfd_gain_max and pfd_pulse_difference)
and doc/design_notes.rst, Integral pump at low codes (commit b94f4ef).

State recorded: both pumps were cells of the proportional pump's design, so the integral pump's
steering path had the proportional pump's sizes, and its trimmed range reached down to code 3 (3.7
uA).

Figures (pfd bench, schematic; corners as that list gives them, which it does not name): the largest
gain slope read 3.58 against 1.3 and the integral pump's up and dn pulses differed by 126.7 ps
against 5 ps, as that pending list records them. At tt_25c with equal output inverters the integral
pump's pulses read -4.2 and 69.6 ps at code 3 and its least-squares slope 2.22; skewing the output
inverters moved the integral difference at code 7 from 28.0 to 40.8 ps, so the PFD's edges did not
set it.

Outcome: the integral pump moved to its own cell (fourth attempt).
