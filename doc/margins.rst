Margins with doubled wire loads
===============================

Nothing analog is drawn on ASAP7, so the layout stand-in is every local wire load doubled
(wire_scale = 2, 0.30 fF a net in place of 0.15 fF). Each binding row below is given at each corner
with the wire loads as drawn in the schematic (1x) and doubled (2x), with its margin to the limit.
For a window the margin is the distance to the nearer edge. A margin below 10% of the limit's span
(the window's width, or the limit itself for a one-sided row) is marked and followed by what would
restore it.

Every figure is from the schematic or from the loop model on schematic block tables, as the source
column says. The runs are:

- CI 4330c94: the signoff run of the `.ci/run` on a clean clone of 4330c94, the run named in the
  README's results. The jitter and reference spur sections take their figures from it.
- earlier CI: the signoff run of a `.ci/run` on a clean clone of the design with cpump_int, before
  the repairs of the third review (doc/design_notes.rst, Repairs after the third review). The 1x
  figures of the ring, loop model, transistor loop and duty tables are from it and were not taken
  again from the CI run on 4330c94; that run's figure for every binding row at 1x is in
  doc/spec_table.rst.
- ring: `signoff sim signoff/athryn.toml ring` at every corner, which runs both wire scales.
- wire2: `make wire2`, the model bench at every corner and the loop bench at tt_25c with
  wire_scale = 2, run as its two `signoff sim` commands, before the repairs of the third review.
- duty: `signoff sim signoff/athryn.toml duty --corner C` at each corner, which runs both wire scales.

Ring and band plan
------------------

Schematic, ring run. The reach and end-band margins are in band steps.

.. list-table::
   :header-rows: 1

   * - Row, limit
     - tt_25c 1x, 2x
     - ss_125c 1x, 2x
     - ff_m40c 1x, 2x
     - Smallest margin
   * - range_low, fmin at most 5.6 GHz
     - 4.095, 4.092
     - 3.283, 3.280
     - 4.840, 4.837
     - 0.760 GHz (ff_m40c 1x)
   * - range_high, fmax at least 7.2 GHz
     - 11.44, 11.36
     - 8.442, 8.369
     - 15.19, 15.12
     - 1.169 GHz (ss_125c 2x)
   * - band_overlap, at least 0.333
     - 2.866, 2.837
     - 3.094, 3.112
     - 2.774, 2.759
     - 2.43 (ff_m40c 2x)
   * - ring_reach, at least 1 step
     - 1.196, 1.188
     - 1.333, 1.339
     - 1.139, 1.135
     - 0.135 step (ff_m40c 2x)
   * - ring_margin_low, at least 1 step
     - 17.03, 17.18
     - 38.24, 38.57
     - 4.399, 4.425
     - 3.40 steps (ff_m40c 1x)
   * - ring_margin_high, at least 1 step
     - 7.782, 7.843
     - 2.350, 2.213
     - 10.17, 10.26
     - 1.21 steps (ss_125c 2x)

The doubled wires slow the fastest band by 0.5% to 0.9% and leave every band-plan figure within 6% of
its value as drawn, because the ring's nodes carry several femtofarads of device and varactor
capacitance against the 0.15 fF of added wire.

Loop model
----------

Model on schematic tables, for N = 14, 16 and 18. The 1x figures are from the earlier CI run's model
bench, the 2x figures from the wire2 run.

.. list-table::
   :header-rows: 1

   * - Row, limit
     - tt_25c 1x / 2x
     - ss_125c 1x / 2x
     - ff_m40c 1x / 2x
     - Smallest margin
   * - bandwidth, 6 to 10 MHz
     - 7.42, 7.60, 7.38 / 7.11, 7.41, 7.34
     - 7.54, 7.80, 7.72 / 7.39, 7.61, 7.40
     - 7.49, 7.50, 7.43 / 7.00, 7.33, 7.28
     - 1.00 MHz (ff_m40c 2x, N = 14)
   * - peaking, at most 1.5 dB
     - 1.08, 0.87, 0.87 / 1.03, 0.88, 1.01
     - 0.96, 0.94, 0.99 / 1.06, 1.02, 0.99
     - 0.95, 1.08, 1.00 / 1.07, 1.10, 1.01
     - 0.40 dB (ff_m40c 2x, N = 16)
   * - settling, at most 1000 ns
     - 558, 650, 665 / 598, 663, 585
     - 610, 605, 578 / 568, 573, 595
     - 618, 545, 583 / 590, 553, 593
     - 335 ns (tt_25c 1x, N = 18)

With doubled wires the trim picks the same bands and codes at N = 16 (band 14, pcode 14, icode 6 at
tt_25c) and the bandwidth falls by up to 0.5 MHz. The PFD's measured gain at tt_25c is 1.11 to 1.12 on
the integral pump and 1.09 to 1.10 on the proportional pump, against 1.14 to 1.15 and 1.10 to 1.12 as
drawn.

Transistor loop at tt_25c
-------------------------

Schematic, loop bench at N = 16 from the trim's band and codes. The 1x figures are from the earlier CI
run, the 2x figures from the wire2 run. The loop was closed on transistors with doubled wires at
tt_25c only.

.. list-table::
   :header-rows: 1

   * - Row, limit
     - 1x
     - 2x
     - Margin 2x
   * - lock_typical, lock error at most 10 ps
     - 2.86
     - 2.33
     - 7.67 ps
   * - loop_offset, -3 to 3 ps
     - 2.33
     - 1.78
     - 1.22 ps
   * - model_agreement, at most 20%
     - 4.4
     - 4.17
     - 15.8 points
   * - lock_count, lock_correction
     - 0, 1
     - 0, 1
     - met
   * - power, at most 12 mW
     - 2.51
     - 2.52
     - 9.48 mW
   * - settling of the transistor run
     - 498 ns
     - 498 ns
     - (no limit on this run)

At ss_125c and ff_m40c the loop bench's lock error is 0.54 and 3.15 ps as drawn (earlier CI run), with
margins of 9.46 and 6.85 ps.

Duty cycle
----------

Schematic, duty run: the ring and buffer into 10 fF near 6.4 GHz over 20 mismatch seeds (10 mV over
the root of the fins on every device), the worst seed of each run.

.. list-table::
   :header-rows: 1

   * - Row, limit
     - tt_25c 1x, 2x
     - ss_125c 1x, 2x
     - ff_m40c 1x, 2x
     - Smallest margin
   * - duty_cycle, 47 to 53%
     - 50.42, 50.42
     - 50.65, 50.66
     - 50.30, 50.30
     - 2.34 points (ss_125c 2x)

Jitter
------

Model on schematic noise, model bench at N = 16 with the wire loads as drawn, in the CI run on a clean
clone of 4330c94: 0.696, 1.090 and 0.528 ps at tt_25c, ss_125c and ff_m40c against 5 ps, a smallest
margin of 3.91 ps at ss_125c. The estimate takes the reference as noiseless and the dividers', PFD's
and buffer's edges as upper estimates, and its flicker noise comes from the device model's defaults
(datasheet). It was not run with doubled wires.

Reference spur
--------------

Schematic, spur bench with the wire loads as drawn, in the CI run on a clean clone of 4330c94:
-90.65, -72.69 and -68.50 dBc at tt_25c, ss_125c and ff_m40c against -35 dBc, a smallest margin of
33.5 dB at ff_m40c. It was not run with doubled wires.

Margins below 10% of the span
-----------------------------

None of the figures above falls below 10% of its limit's span. The closest are the ring's reach at
ff_m40c (0.135 step against a tenth of a step) and its end-band margin at ss_125c (1.21 steps). A
larger overlap of neighbouring bands, from a wider vint range or a larger varactor, would raise the
reach.
