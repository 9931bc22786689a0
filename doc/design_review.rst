Design review
=============

The plan was reviewed before design work by reading it against the requirements, with concrete cases
worked through by hand. The table keeps each fault that held, its failing case, the fix now in the
design and what covers it. Rows 9 and 10 come from a second reading of the plan and the
specification, in which nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Proportional trim at tt, N = 16: 40 uA of DC flows through R into a vcm made by a resistive
       divider, and the hold switch ties vint to the same node. The count reads (1 + 2 Rth/R) times
       Kvp Ip R, so a 500 Ohm divider sets pcode 1.5 times low (about 6 MHz and 1.6 dB).
     - serious
     - vcm is driven by a transistor buffer under 30 Ohm that sinks and sources the trim current.
       The hold switch ties vint to a separate unloaded ladder. The model takes the buffer's output
       resistance (model not built yet).
     - lpf bench: lpf.vcm_shift_pct under 1% of Ip(4) R at the trim current, every corner
   * - 2
     - A sign-only five-step band search lands up to one band step from the target, and a band
       that reaches only 0.7 step from vcm lets vint leave its window.
     - serious
     - The search compares its last band with its neighbour and keeps the nearer count. Every band
       reaches one step each side of vcm within the vint window.
     - ring bench prints ring.reach_steps; the cocotb case is not built yet
   * - 3
     - At ss_125c and N = 18 band 0 sits near 7.35 GHz at vcm, so a search that ends there sets
       cal_fail although vint can reach 7.2 GHz.
     - serious
     - cal_fail only when counts with vint held at vlo and at vhi fail to bracket the target in an
       end band.
     - not built yet (logic)
   * - 4
     - A lock detector on 256-cycle windows against an exact count declares a loop 5 MHz off as
       locked, and coincident ref and fb edges flip window boundaries in true lock.
     - serious
     - Free-running ref and fb counters whose difference is a phase in cycles; lock within +-1 for
       16 windows, loss at 2 or more or when vmon flags vint outside its window.
     - not built yet (logic)
   * - 5
     - With Kprop held by the trim, Ip R reaches 0.4 V at ff_m40c and N = 14, and a 625 ps step
       drives vprop beyond the window that the pumps hold.
     - moderate
     - Kvp near 3 GHz/V with an 8 uA proportional unit, pump compliance 0.18 V to vdd - 0.18 V within
       5%, and the model clips vint and vprop at the measured compliance.
     - pump bench prints the compliance at each corner; clipping in the model is not built yet
   * - 6
     - Repeating every block bench before a 30-minute transistor run puts one corner near 50 minutes
       against CI's 30-minute aim.
     - moderate
     - The loop bench measures only what its runs need and takes the two-run form when a transistor
       settling run would pass 15 minutes a corner.
     - loop bench prints loop.cpu_20ns_s, loop.projected_settling_min and loop.cpu_s; CI time in the
       README
   * - 7
     - An integral trim counted over 256 cycles gives about 5 counts at ss_125c and N = 14, so one
       count is 19% of omega_n squared against a 25% budget.
     - moderate
     - Every trim count runs over 2048 reference cycles.
     - not built yet (logic)
   * - 8
     - An array of repeated unit instances has 31 internal nets a stage, and doubled wire loads take
       the top band to 7.19 GHz.
     - moderate
     - The array is weighted by fin count, and the band plan keeps 5.6 and 7.2 GHz one step inside
       the end bands with doubled wires.
     - ring bench at wire_scale = 2 (range_high_wire2) and its end-band margins
   * - 9
     - lock_count as output cycles less 10 N with only a maximum of 0 passes a div789 that divides
       by 7 when set to 8 (about -8), and N = 14 and 18 are never counted on transistors.
     - serious
     - loop.count_error is printed as a magnitude, and the loop bench runs the transistor dividers
       in all three modes at its corner's top band frequency, printing each magnitude.
     - loop bench, every corner (lock_count)
   * - 10
     - The model agreement row compares phase responses only, so an integral path at 40% of its
       current (settling near 1.2 us) differs by about 7% of the step and passes the 20% row.
     - serious
     - agreement_pct is the larger of the phase-response and the vint-response differences, each
       as a share of the model's peak change.
     - not built yet (model); listed in signoff/pending
