Athryn datasheet
================

Athryn is an integer-N charge-pump PLL on ASAP7 (nmos_lvt, pmos_lvt) at 0.7 V. It locks a three-stage
inverter ring to N times a 400 MHz reference, with N = 14, 16 or 18 for 5.6, 6.4 or 7.2 GHz, and drives
the serializer's 10 fF clock load. Every figure here is from the schematic with estimated wire loads,
at the corner and from the run named beside it, or from the loop model where that is said. Nothing
of the analog design is drawn, so no figure comes from an extracted layout. The runs are
`signoff sim signoff/athryn.toml BENCH --corner C` of the committed benches; the loop bench, PFD
bench, model bench and pump bench figures come from the CI run named in the README's results.

Block diagram
-------------

::

                up/upb dn/dnb               vint   +---------------------------+
  ref ---->+-----+------->+-------------+---+----->| ring: 3 x ring_stage       |
  400 MHz  | pfd |        |  cpump_int  |   Ci     | inverter, cap_array,       |-- ring_out --> buffer --> out
  fb  ---->+-----+------->+-------------+ vprop    | varactors on vint, vprop   |
    ^                     | cpump (prop)|--+--R-- vcm (buffer)                   |
    |                     +-------------+  Cp      +-------------+-------------+
    |                   iref_i ^   ^ iref_p        lpf: hold ladder vlo, vcm, vhi; vmon
    |                        +-+---+-+                            |
    |                        |  bias |                            v
    |   +--------+  f/2   +------+                             ring_out
    +---| div789 |<-------| div2 |<-------------------------------+
        +--------+        +------+

The control logic (athryn_ctrl) counts fb against the reference and sets the band, both pump codes,
the mode, the hold switch, the PFD's enable and the calibration steering. Each block is one
subcircuit under spice/, and athryn.sp joins them.

Modes
-----

.. list-table::
   :header-rows: 1

   * - mode
     - N
     - Output
     - Serializer rate
     - Band, pcode, icode at tt_25c
     - at ss_125c
     - at ff_m40c
   * - 00
     - 14
     - 5.6 GHz
     - 11.2 Gb/s
     - 20, 16, 11
     - 10, 13, 9
     - 27, 17, 5
   * - 01
     - 16
     - 6.4 GHz
     - 12.8 Gb/s
     - 14, 14, 6
     - 6, 12, 9
     - 22, 15, 6
   * - 10
     - 18
     - 7.2 GHz
     - 14.4 Gb/s
     - 10, 12, 5
     - 2, 10, 7
     - 17, 13, 4

The codes are the model's trim on the tables that the model bench measured at each corner in the CI
run named in the README. The band falls as the frequency rises, so the slow corner uses the low codes.

Start-up and calibration
------------------------

.. list-table::
   :header-rows: 1

   * - Step
     - Length in reference cycles
     - What happens
   * - Start
     - 16384
     - vint held on the vcm tap, band 16, PFD off, while the vcm buffer's filtered reference settles
   * - Band search
     - 2048 a count, 1200 after each hold change
     - fb counted against the reference at vint on the vcm tap, bands compared with their neighbours
   * - Reach check
     - 2048 a count
     - the chosen band counted with vint on vlo and vhi, cal_fail when the target lies outside
   * - Proportional trim
     - 2048 a count
     - counts with cal_up_p and cal_dn_p at code 4 set pcode
   * - Integral trim
     - 1024, then two counts of 16384
     - the loop settles at the default icode and opens, and the counts at the locked vint and after a
       6-cycle test charge set icode
   * - Closed
     - 16 windows of 256
     - lock declared when the counters' difference holds within one count with no net drift

In the logic bench, which runs the RTL around the model's time-stepped loop with the block tables of
each corner, lock is declared 79081 to 79116 reference cycles after reset (198 us) in every corner and
mode (RTL and model, logic bench). The model bench declares lock 4352 cycles after the loop closes.

The band is chosen once, at calibration, and held in lock, so vint alone takes up a later change of
temperature or supply. Such a change can take vint outside vlo to vhi within the operating range,
for example on a part that calibrates cold and then warms, at every corner, or whose supply droops
after calibration. The logic then declares loss of lock and, with restart on loss set (bit 1 of the
control register, set at reset), runs the whole sequence again, without lock for about 79100
reference cycles, the lock time after reset above. No row of the specification names a range of
temperature or supply that a calibrated loop holds.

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
   * - Band for 6.4 GHz, locked vint
     - 14, 0.3345 V
     - loop bench, the trim on its tables
   * - Kvi at the locked vint, Kvp at vcm
     - 4.34 GHz/V, 3.19 GHz/V
     - loop bench, ring tables
   * - Varactor capacitance on vint, on vprop at the operating point
     - 190 fF, 143 fF
     - loop bench, ring tables
   * - Supply sensitivity of the ring, Kvdd
     - 3.96 GHz/V (ss_125c 5.02, ff_m40c 1.52)
     - ring bench
   * - Pump units at vcm
     - 1.226 uA (integral), 8.171 uA (proportional)
     - pump bench
   * - Trim codes chosen by the trim on the model (N = 16)
     - band 14, icode 6, pcode 13
     - model bench and loop bench
   * - PFD gain at those codes, integral and proportional pump, about the static offset and over +-10 ps
     - 1.297 and 1.239, 1.210 and 1.134
     - model bench (local), loop bench (over +-10 ps)
   * - Phase error after the 625 ps step, last 32 cycles, and static offset
     - at most 3.65 ps, 0.89 ps (ss_125c 2.68 and -1.45 ps, ff_m40c 5.31 and 2.67 ps)
     - loop bench, settling run
   * - Settling within 2 ps of the final error
     - 458 ns (ss_125c 395 ns, ff_m40c 488 ns)
     - loop bench, settling run
   * - Ring power at 6.4 GHz
     - 1.81 mW
     - ring bench
   * - Pumps and bias power
     - 0.464 mW
     - pump bench
   * - Filter (vcm buffer, ladder) and vmon power
     - 0.234 mW
     - lpf bench
   * - Divider power at 6.4 GHz
     - 0.013 mW
     - divider bench
   * - PFD reset pulse into both pumps' gates
     - 30.3 ps overlap of up and dn (ss_125c 42.3 ps, ff_m40c 22.3 ps)
     - pfd bench
   * - Loaded current pulses at zero phase error, proportional up and dn at pcode 16
     - 33.9 and 33.7 ps (ss_125c 48.6 and 47.0, ff_m40c 24.8 and 25.2)
     - pfd bench
   * - Loaded current pulses at zero phase error, integral up and dn at icode 7
     - 34.9 and 34.0 ps (ss_125c 48.6 and 45.9, ff_m40c 25.6 and 26.4)
     - pfd bench
   * - Divider delay, ring edge to fb edge
     - 45 ps (ss_125c 62 ps, ff_m40c 34 ps)
     - divider bench

The figures are from the schematic in the CI run on a clean clone of 4330c94, except the divider
bench's, which CI does not run: at tt_25c from `make blocks` on fd4dfa1, whose circuits are those of
4330c94 (45.0 ps, 0.0126 mW), and the divider delay at ss_125c and ff_m40c from the divider bench
when the blocks were first built, not repeated since.

Specification at every corner
-----------------------------

Every row of the specification and of the project's own configuration, with the worst figure at each
corner, the least margin to its limit in the row's unit, and the run that made it. The table is
generated by tools/spec_table.py from the spec values of the CI run named in the README. Rows that the
run did not judge are listed in signoff/pending with their reasons.

.. include:: spec_table.rst

Jitter
------

The random jitter from 10 kHz to 200 MHz at 6.4 GHz (N = 16) is an estimate from simulated
sensitivities and device noise, not a transient of a noisy circuit. The ring's impulse sensitivity
comes from charge kicks into a stage's output in a transistor ring run, and its noise from .noise at
twelve points of its cycle. The pumps' noise is .noise at the lock's operating point weighted by
their on-time in a reference period, and vprop's noise is .noise of the filter with the vcm buffer and
its reference. The loop model takes the ring and vprop through its high-pass and the pumps through
its low-pass. The dividers', the PFD's and the buffer's edge noise is .noise of each stage at its
trip point over its slew in a transient, an upper estimate; the dividers' and the PFD's pass the
loop's low-pass and the buffer's adds at the output. The reference is taken as noiseless. The kit's device cards set no noise parameters, so the flicker noise is the device
model's default and is not calibrated.

.. list-table::
   :header-rows: 1

   * - Source, ps rms
     - tt_25c
     - ss_125c
     - ff_m40c
   * - Ring, thermal and flicker
     - 0.509
     - 0.699
     - 0.412
   * - vprop: R, vcm buffer and its reference
     - 0.319
     - 0.673
     - 0.197
   * - vbp: the ring's header bias
     - 0.182
     - 0.270
     - 0.120
   * - Integral pump and bias
     - 0.162
     - 0.198
     - 0.145
   * - Proportional pump and bias
     - 0.192
     - 0.270
     - 0.150
   * - Dividers, fb edge
     - 0.093
     - 0.146
     - 0.062
   * - PFD, up and dn edges
     - 0.107
     - 0.167
     - 0.068
   * - Buffer, output edge
     - 0.080
     - 0.107
     - 0.063
   * - Total, model.rj_ps
     - 0.696
     - 1.090
     - 0.528

The figures are from the model bench at each corner in the CI run on a clean clone of 4330c94 (model
on schematic noise). The phase noise by source at tt_25c is in doc/plots/phase_noise_tt.png.

Reference spur
--------------

The spur bench closes the loop at the trim's band and codes with the PFD, both pumps, the bias and
the filter on transistors, waits until the phase error has held within 0.25 ps for 32 cycles, and
records vint and vprop over 24 reference cycles. Their components at the reference and its harmonics,
through Kvi and Kvp of the band, are added as phasors. The spur follows the residual phase error,
nearly all through the proportional path.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Kvi, Kvp (GHz/V)
     - Static offset
     - Spur at the reference
   * - tt_25c
     - 14
     - 4.34, 3.19
     - 0.64 ps
     - -90.65 dBc
   * - ss_125c
     - 6
     - 4.47, 3.76
     - -2.46 ps
     - -72.69 dBc
   * - ff_m40c
     - 22
     - 3.26, 2.78
     - 2.34 ps
     - -68.50 dBc

The figures are from the spur bench at each corner in the CI run on a clean clone of 4330c94
(schematic), against -35 dBc.

Duty cycle
----------

The duty bench runs the transistor ring and buffer into 10 fF over 20 fixed seeds of threshold
mismatch, 10 mV over the root of each device's fin count, and reads each seed after the buffer's
coupling and correction loop have settled. The worst seed of each run:

.. list-table::
   :header-rows: 1

   * - Frequency, wire loads
     - tt_25c
     - ss_125c
     - ff_m40c
   * - Near 6.4 GHz, as drawn
     - 50.42%
     - 50.64%
     - 50.30%
   * - Near 6.4 GHz, doubled
     - 50.42%
     - 50.66%
     - 50.30%
   * - Near 5.6 GHz (band 20), as drawn
     - 50.40%
     -
     -
   * - Near 7.2 GHz (band 10), as drawn
     - 50.43%
     -
     -

The 6.4 GHz figures as drawn are from the duty bench at each corner in the CI run on a clean clone
of 4330c94, the doubled ones from `make duty-wire2` and the 5.6 and 7.2 GHz figures from `make
duty-sweep` (schematic, outside CI, on earlier commits with the same ring and buffer).

Plots
-----

.. list-table::
   :header-rows: 1

   * - File
     - Content
     - Run and source
   * - doc/plots/tuning_tt.png
     - every band at vint = vlo, vcm and vhi with vprop at vcm
     - ring bench at tt_25c, schematic
   * - doc/plots/lock_tt_25c.png, lock_ss_125c.png, lock_ff_m40c.png
     - phase error, vint and vprop after the 625 ps step, once a reference cycle
     - loop bench settling runs of the CI run on a clean clone of 4330c94, schematic with the
       behavioural ring and dividers
   * - doc/plots/phase_noise_tt.png
     - phase noise at the output by source at N = 16
     - model bench at tt_25c of the same CI run, model on schematic noise
   * - doc/plots/logic_layout.png
     - the routed logic's metals M1 to M6
     - flow bench, routed layout

tools/plots.py draws the first three from a signoff run's folders (`make plots`), and
tools/layout_plot.py the last (`make layout-plot`).

Margins
-------

doc/margins.rst gives every binding row at every corner with the wire loads as drawn and doubled,
and its margin to the limit.

Power by block
--------------

.. list-table::
   :header-rows: 1

   * - Block, bench
     - tt_25c (mW)
     - ss_125c (mW)
     - ff_m40c (mW)
   * - Ring near 6.4 GHz, its own supply, ring bench
     - 1.810
     - 1.145
     - 2.903
   * - Both pumps and the bias, pump bench
     - 0.464
     - 0.351
     - 0.647
   * - Filter (vcm buffer, ladder) and vmon, lpf bench
     - 0.234
     - 0.181
     - 0.326
   * - Whole loop with the buffer and its 10 fF load, loop bench, ten-cycle run
     - 2.524
     - 1.692
     - 3.930

The figures are from the schematic in the CI run on a clean clone of 4330c94. The power row of the
specification (at most 12 mW) is judged at tt_25c. The dividers draw 0.013 mW at tt_25c (divider
bench, no row). Each block bench holds its block at its own operating point, so the blocks do not add
up to the loop's total exactly, and the buffer is not measured on its own.

Supply sensitivity
------------------

The ring follows its own supply. ring.kvdd_ghz_per_v is 3.96, 5.02 and 1.52 GHz/V at tt_25c, ss_125c
and ff_m40c (ring bench, schematic), as large as Kvi, so 2 mV of supply ripple at 400 MHz gives a spur
near -40 dBc. The ring needs a quiet or regulated supply. The supply is taken as clean in every other
figure here.

Control logic
-------------

The logic runs on the reference. The fb counter runs on fb_clk and is read as a Gray-coded
free-running count, so no multi-bit value crosses while it moves. After reset the logic holds vint on
the vcm tap in band 16 with the PFD disabled, waits 16384 reference cycles for the vcm buffer's
filtered reference, then searches the band, checks its reach, trims the proportional and the integral
pump and closes the loop. The search, reach and proportional counts run over 2048 reference cycles,
the two integral counts over 16384, and every count starts 3 us after a change of the hold switch.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - reference, 400 MHz
   * - fb_clk
     - in
     - 1
     - divided clock, up to 900 MHz during the search
   * - rst_n
     - in
     - 1
     - asynchronous assert, synchronous release
   * - vint_low, vint_high
     - in
     - 1 each
     - from vmon
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - in, in, in, out
     - 4, 8, 1, 8
     - register port on ref_clk, reads registered with one cycle of latency
   * - band, icode, pcode
     - out
     - 5 each
     - to the ring and the pumps
   * - mode
     - out
     - 2
     - divider select
   * - hold_sel
     - out
     - 2
     - vint free (0) or held on vlo (1), vcm (2) or vhi (3)
   * - pfd_en, cal_up_i, cal_dn_i, cal_up_p, cal_dn_p
     - out
     - 1 each
     - sequencer controls
   * - locked, lost, cal_fail
     - out
     - 1 each
     - status
   * - ssc_en, ssc_step
     - out
     - 1, 2
     - the selector's enable and step code k (two's complement, -2 to +1), from fb_clk flops

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Content
   * - 0x0
     - control
     - R/W
     - 0x02
     - bit 0 restarts the sequence (reads 0), bit 1 enables restart on loss of lock
   * - 0x1
     - mode
     - R/W
     - 0x79
     - bits 1 to 0 select N (0 for 14, 1 for 16, 2 for 18); a write of 3 is ignored whole, and a new
       N restarts the sequence. Bit 2 enables spread spectrum, and bits 6 to 3 set the spread code s
       for a peak down-spread of s times 312.5 ppm
   * - 0x2
     - status
     - R, bit 1 write 1 to clear
     - 0
     - bit 0 locked, bit 1 lost (sticky), bit 2 cal_fail, bit 3 spread spectrum running, bits 6 to 4 the step (1 start, 2 search,
       3 reach, 4 proportional trim, 5 integral trim, 6 closed, 7 failed)
   * - 0x3
     - band_min
     - R/W
     - 0
     - lowest band code (highest frequency) that the logic may use
   * - 0x4, 0x5
     - KP
     - R/W
     - 1330
     - proportional trim constant, low and high byte
   * - 0x6
     - KI
     - R/W
     - 122
     - integral trim constant
   * - 0x7, 0x8
     - pcode and icode defaults
     - R/W
     - 16, 8
     - codes before the trim, and the integral trim's code
   * - 0x9 to 0xB
     - band, pcode, icode
     - R
     - 16, 16, 8
     - codes in use
   * - 0xC, 0xD
     - last count
     - R
     - 0
     - low and high byte of the last count (2048 or 16384 cycles)
   * - 0xE, 0xF
     - D_p, D_i
     - R
     - 0
     - the trim's count differences, saturated at 255

The proportional trim sets pcode = round(KP / D_p) from the counts with cal_up_p and cal_dn_p at code
4. The integral trim settles the loop with the default icode for 1024 cycles and opens it, counts at
the locked vint, adds a 6-cycle test charge at the default icode that moves vint about 15 mV further
from vcm on the lock's own side (the band's count at the vcm tap gives the side), counts again, removes
the charge and closes. It sets icode = round(KI icode / D_i), with D_i the second count less the first
above vcm and the first less the second below it. Both codes are limited to 1 to 31, and a difference
of zero or less sets cal_fail. KP and KI set the trim's targets of Kprop and omega_n squared at the
loop's 3.8e7 1/s and 2.4e14 1/s^2 divided by the PFD's nominal local gain about the lock point, 1.17
for the proportional pump and 1.21 for the integral pump, because the calibration currents bypass the
PFD. Lock is declared when the difference of the free-running ref and fb counters
stays within one count of its first sample for 16 windows of 256 cycles and a window from the 16th on
equals the first again, so a steady drift never locks. A change of 2 or more, or vmon flagging vint, is
loss of lock.

Routed logic
~~~~~~~~~~~~

The logic goes through OpenROAD-flow-scripts for ASAP7 (RVT cells, synthesis at the slow corner,
repair at both) and is timed one corner at a time with OpenRCX parasitics and a 5% derate, with
ref_clk at 2.5 ns and fb_clk at 1.111 ns (flow bench, routed layout).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Slow (SS, 0.63 V, 100 C)
     - Fast (FF, 0.77 V, 0 C)
   * - Setup slack
     - 0.172 ns
     - 0.645 ns
   * - Hold slack
     - 0.053 ns
     - 0.019 ns

It holds 3918 cells without fill and taps (478.2 um2) on a die of 33.88 by 33.88 um at 50% core
utilisation, and routes with no DRC or antenna violation. The Gray-coded fb count is bounded by one
fb period from the counter to the first synchroniser stage, and the window comparator's flags and
rst_n enter synchronisers only. doc/plots/logic_layout.png shows the routed metals, drawn by
tools/layout_plot.py (`make layout-plot`).

