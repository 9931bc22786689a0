Athryn datasheet
================

Athryn is an integer-N charge-pump PLL on ASAP7 (nmos_lvt, pmos_lvt) at 0.7 V. It locks a three-stage
inverter ring to N times a 400 MHz reference, with N = 14, 16 or 18 for 5.6, 6.4 or 7.2 GHz, and drives
the serializer's 10 fF clock load. Every figure here is from the schematic with estimated wire loads,
at the corner and from the run named beside it. Nothing of the analog design is drawn, so no figure
comes from an extracted layout.

Analog top ports
----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 400 MHz reference
   * - out
     - out
     - output clock into the 10 fF serializer load
   * - fb
     - out
     - divided clock, also the logic's band-search counter input
   * - band0 to band4
     - in
     - ring band; the frequency falls as the code rises
   * - icode0 to icode4, pcode0 to pcode4
     - in
     - integral and proportional pump currents, in units of 1.2 uA and 8 uA at tt_25c
   * - mode0, mode1
     - in
     - divider: 00 divides by 14, 01 by 16, 10 by 18
   * - hold0, hold1
     - in
     - 00 leaves vint free; 01, 10 and 11 tie it to vlo, vcm or vhi
   * - pfd_en
     - in
     - low holds both pumps idle
   * - cal_up_i, cal_dn_i, cal_up_p, cal_dn_p
     - in
     - steer a pump's whole current to its output for the gain trim
   * - vint_low, vint_high
     - out
     - vint below vlo or above vhi, sampled on the reference
   * - vdd, vss
     - supply
     - 0.7 V +-5%

Operating point at tt_25c, N = 16
---------------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Run
   * - Band for 6.4 GHz, its vcm frequency
     - 14, 6.471 GHz
     - loop bench, ring runs
   * - Kvi over vcm +- 0.12 V, Kvp over vcm +- 0.06 V
     - 3.64 GHz/V, 3.14 GHz/V
     - loop bench, ring runs
   * - Pump units at vcm
     - 1.256 uA (integral), 8.139 uA (proportional)
     - loop bench, pump runs
   * - Trim codes for Kprop = 3.8e7 s^-1 and omega_n^2 = 2.4e14 s^-2
     - icode 8, pcode 16
     - loop bench
   * - Ring power at 6.4 GHz
     - 1.81 mW
     - ring bench
   * - Pumps and bias power
     - 0.186 mW
     - pump bench
   * - Filter (vcm buffer, ladder) and vmon power
     - 0.116 mW
     - lpf bench
   * - Divider power at 6.4 GHz
     - 0.013 mW
     - divider bench
   * - PFD reset pulse
     - 39 ps (ss_125c 53.6 ps, ff_m40c 30.3 ps)
     - pfd bench
   * - Divider delay, ring edge to fb edge
     - 45 ps (ss_125c 62 ps, ff_m40c 34 ps)
     - divider bench

The reference is taken as noiseless. No random jitter or phase noise is given yet, because the noise
estimate from the ring's impulse sensitivity and .noise is not built.
