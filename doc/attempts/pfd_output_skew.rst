PFD: output inverters skewed toward the steering pairs' handover
================================================================

Record written from doc/design_notes.rst, Complement read where the pairs do not hand over (commit
b94f4ef).

Change: the complement row was read from the steering pairs' channel currents, and the output
inverters on up and upb were made to fall faster than they rise, those on dn and dnb to rise faster
than they fall, to move the crossings toward the handover.

Figures (pfd bench, schematic, tt_25c, codes 7 and 16): with equal 12-fin and 9-fin inverters the
pairs' gaps read 14.8 ps (integral) and 11.4 ps (proportional); with 12 pmos and 18 nmos fins on up
and upb and 15 and 11 on dn and dnb they fell to 11.6 and 7.1 ps, against 5 ps. The final 12 and 24,
and 20 and 11 fins were kept.

Outcome: kept; pfd_complement missed.
