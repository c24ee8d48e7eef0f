.. ============================================================================
.. datasheet.rst                           spike-counting pixel ADC datasheet
.. ============================================================================

==========================================
Spike-Counting Pixel ADC for IR Bolometers
==========================================

1 Description
=============

The pixel ADC converts the current of an uncooled infrared bolometer into a
count of charge packets. It is built in IHP SG13G2 with sg13_lv MOS at
1.2 V. The sensor current is integrated on Cint by a capacitive
transimpedance amplifier (CTIA) whose virtual ground is held at
VREF = 0.35 V. When the integrator output OUT reaches VTH = 0.75 V, a
continuous-time comparator fires a one-shot, which isolates the sensor pin
and shorts Cint. Each spike removes Cint x 0.4 V, so the spike rate is

.. math::

   f = \frac{I}{C_{int} \cdot 0.4\,\mathrm{V}}

Range L (Cint = 250 fF) gives 1 MHz at 100 nA and range H (Cint = 2 pF)
gives 1 MHz at 800 nA, which is 1,000 counts in a 1 ms frame. The
integrator is never reset at a frame edge, so the residue below one packet
carries into the next frame.

The comparator's tail current rests near 0.25 uA and is boosted about
twenty times in a window just below VTH, so the comparator is fast at the
decision and costs little for the rest of the ramp. The OTA's first stage
and output sink are boosted only during the slewing part of the reset. The
sensor pin is isolated for the length of each reset pulse, so the sensor's
5 pF holds the charge drawn during the pulse and the pulse is no dead time.
A self-biased PTAT generator with start-up biases every block, and a
SystemVerilog counter reports a 10-bit count with an overflow flag for
every frame.

The block diagram below shows the signal path.

.. code-block:: text

                    VREF 0.35 V                                   VTH 0.75 V
                        |                                             |
    sensor   ISO  +-----v-----+      OUT     +-------------+   CMP   |  +-----------+  SPIKE  +---------+
    I || 5pF -/ --| ota       |------------->| comparator  |<--------+->| oneshot   |-------->| counter |--> count[9:0], ovf
    IIN        INN| 2 stages  |              | dyn. tail   |            | RST, ISO, |         |  (RTL)  |<-- frame, rst_n
                  +--^-----^--+              +------^------+            | BOOST     |         +---------+
                     | capbank (8 x 250 fF, per-unit reset switches)    +-----+-----+
                     |   RANGE: L = unit 0, H = units 0..7                    |
                     +--------- RST, RSTB, ISO, ISOB, BOOST ------------------+
      bias (PTAT, start-up) ---> ota, comparator, oneshot

The blocks are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Block
     - Source
     - Function
   * - bias
     - ``cells/bias.spice``
     - PTAT current of 200 nA at tt on an rppd resistor, start-up that
       turns itself off, gate lines NB, PB, NC and PC
   * - ota
     - ``cells/ota.spice``
     - PMOS-input folded cascode, PMOS common-source output, cascode
       compensation, boost during the reset
   * - capbank
     - ``cells/capbank.spice``
     - eight 250 fF MIM units with their reset switches, range switches,
       isolation switch, clamp from IIN to VDD
   * - comparator
     - ``cells/comparator.spice``
     - NMOS pair with a tail boosted near VTH, trip point independent of
       the tail current
   * - oneshot
     - ``cells/oneshot.spice``
     - ISO, RST and BOOST sequence from current-starved timers, re-fire
       after a hold-off
   * - core
     - ``cells/core.spice``, ``layout/core.py``
     - comparator and one-shot, drawn as one cell and extracted
   * - counter
     - ``rtl/counter.sv``
     - free-running 16-bit Gray counter on SPIKE, captured on FRAME

2 Pins
======

The pixel's analog pins are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 14 16 18 52

   * - Pin
     - Type
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     -
   * - IIN
     - analog
     - 0.35 V
     - sensor pin, sinks 0 to 100 nA (range L) or 800 nA (range H)
   * - VREF
     - analog in
     - 0.35 V
     - virtual ground
   * - VTH
     - analog in
     - 0.75 V
     - comparator threshold
   * - RANGE
     - digital in
     - 0 or VDD
     - 0 selects range L, 1 selects range H
   * - SPIKE
     - digital out
     - 0 or VDD
     - one pulse a packet, clocks the counter

The counter's ports are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Port
     - Direction
     - Function
   * - spike
     - in
     - clocks the Gray counter on its rising edge
   * - frame
     - in
     - frame clock, 1 kHz; each rising edge closes a frame
   * - rst_n
     - in
     - asynchronous reset, active low
   * - count[9:0]
     - out
     - spikes of the frame before the last, saturated at 1023
   * - ovf
     - out
     - set when that frame held more than 1023 spikes

3 Operating Conditions
======================

The conditions below are the specification's. VREF, VTH, the frame clock and
the sensor are supplied by the testbench, the sensor as a current source in
parallel with 5 pF.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - supply VDD (V)
     - 1.08
     - 1.20
     - 1.32
   * - temperature (C)
     - -20
     - 27
     - 85
   * - sensor current, range L (nA)
     - 0
     -
     - 100
   * - sensor current, range H (nA)
     - 0
     -
     - 800
   * - frame clock (kHz)
     -
     - 1
     -

Every figure of this datasheet is given at the three sign-off corners listed
in this table.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - res, cap, hbt
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.08
     - -20
     - wcs
   * - ff_hot
     - ff
     - 1.32
     - 85
     - bcs

4 Electrical Characteristics
============================

The figures below come from the sign-off run of commit 48ac5dd (``.ci/run`` on a clean clone), which runs every bench at the three
corners. The bias, the OTA and the capacitor bank are schematics with the
kit's junction areas and estimated wire loads. The comparator and the
one-shot are the extracted netlist of the drawn core (capacitance only) in
every bench that holds them. Rows marked model come from the Python model
with its parameters taken from block simulations at the same corner, and
the noise is an estimate from ``.noise``, because ngspice's devices are
silent in a transient. Every row that is not met is on the pending list
with its figure (section 9).

4.1 Transfer
------------

The spike rate is taken as 1/period over ten spikes at five currents from
10 to 90% of full scale in each range. The counter is on SPIKE in every
spike bench, as in the product.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - linearity, range L (% FS)
     - at most 1
     - 0.457
     - 0.876
     - 0.411
     - transfer bench
   * - linearity, range H (% FS)
     - at most 1
     - 0.322
     - 0.340
     - 0.306
     - transfer bench
   * - full-scale ratio H to L
     - 7.76 to 8.24
     - 7.898
     - 7.900
     - 7.896
     - transfer bench
   * - full-scale current, range L (nA)
     -
     - 105.3
     - 116.0
     - 94.6
     - transfer bench
   * - full-scale current, range H (nA)
     -
     - 831.4
     - 916.4
     - 747.1
     - transfer bench
   * - model against transistor period, 10 and 90% FS, both ranges (%)
     - at most 2
     - 0.283
     - 0.436
     - 0.612
     - model bench
   * - frame count, 50 nA in range L, 1 ms
     - 450 to 550
     - 484
     -
     -
     - frame bench
   * - counter against spikes, three short frames a range
     - 0
     - 0
     - 0
     - 0
     - pixel bench

The curves below are the model's transfer at 60 currents a range from 10 to
100% of full scale (``doc/records/transfer.csv``), with the transistor
periods of the model bench at 10 and 90% as points, and the model's error
from a line fitted from 10 to 90%. Over these 60 currents the model's error
reaches 0.44 to 0.56% of full scale. Over the specification's five currents
the model gives 0.34 to 0.44%, where the transfer bench reads 0.31 to
0.88%.

.. image:: transfer_l.png
   :alt: transfer curve and linearity error in range L

.. image:: transfer_h.png
   :alt: transfer curve and linearity error in range H

4.2 Comparator and Matching
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - comparator delay, 10 mV overdrive step from VTH − 100 mV (ns)
     - at most 15
     - 11.79
     - 12.40
     - 10.94
     - comparator bench, extracted core
   * - swing error, sigma of 30 fixed-seed samples (mV)
     - at most 4
     - 3.21
     -
     -
     - offset bench
   * - share of the OTA, sigma (mV)
     -
     - 2.97
     -
     -
     - offset bench
   * - share of the comparator, sigma (mV)
     -
     - 1.85
     -
     -
     - offset bench

4.3 Supply Rejection
--------------------

The mean of ten spike periods at full scale is compared with and without a
50 mVpp, 10 MHz square wave with 1 ns edges on VDD.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - period shift, range L (%)
     - at most 0.2
     - 0.429
     - 0.272
     - 0.299
     - supply bench
   * - period shift, range H (%)
     - at most 0.2
     - 0.070
     - 0.070
     - 0.050
     - supply bench
   * - ripple on OUT, range L (mVpp)
     - at most 8
     - 8.59
     - 12.47
     - 9.97
     - supply bench

.. image:: supply_shift.png
   :alt: spike period shift under supply ripple at each corner

4.4 Noise
---------

The noise per frame in range L at full scale is estimated from ``.noise`` of
the CTIA (range L, integrating, the sensor's 5 pF on IIN) and of the
comparator, as sqrt(N) times the per-spike white noise at the crossing over
the 0.4 V swing, plus N times the low-frequency noise averaged over a frame
over the swing, combined in rms, with N = 1,000 spikes. Quantization is
excluded. The per-spike white part takes the OTA's noise on OUT as new at
every spike, although the sensor node carries part of it from one packet to
the next, so it overstates that part. The reset's own noise is not
included. The model bench checks that the kit's rppd resistor makes its
4kT/R in ``.noise`` (ratio 1.00 at every corner).

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - noise per frame (LSB rms)
     - at most 0.5 (stretch 0.25)
     - 0.184
     - 0.160
     - 0.221
     - model, estimate from .noise
   * - white part (LSB rms)
     -
     - 0.123
     - 0.103
     - 0.149
     - model, estimate from .noise
   * - flicker part (LSB rms)
     -
     - 0.137
     - 0.123
     - 0.164
     - model, estimate from .noise

.. image:: noise.png
   :alt: noise per frame at each corner

4.5 Stability and Start-up
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - phase margin, CTIA loop in range L (deg)
     - at least 60
     - 90.1
     - 91.3
     - 89.7
     - loop bench
   * - phase margin, CTIA loop in range H (deg)
     - at least 60
     - 86.7
     - 90.2
     - 84.3
     - loop bench
   * - phase margin, reset loop, worse of boost on and off (deg)
     - at least 60
     - 72.8
     - 73.1
     - 67.7
     - loop bench
   * - DC gain of the OTA (dB)
     -
     - 110.2
     - 110.9
     - 97.9
     - loop bench
   * - bias start-up after a 1 us VDD ramp (us)
     - at most 20
     - 2.29
     - 2.69
     - 1.95
     - start-up bench
   * - bias after a 1 ms ramp over its value after a 1 us ramp
     - 0.95 to 1.05
     - 1.000
     - 1.000
     - 1.000
     - start-up bench

4.6 Counter
-----------

The counter's RTL is checked in Icarus against the model's frame counts, and
goes through the kit's stock OpenROAD flow at its slow and fast corners
with a 5% derate. SPIKE is constrained at 279 ns, the one-shot's re-fire
period at ff_hot, and FRAME at 1 kHz.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Parameter
     - Limit
     - Result
   * - frames off the model's count or OVF, 97 frames
     - 0
     - 0
   * - unknown output bits after reset, 32,023 samples
     - 0
     - 0
   * - worst setup slack, slow and fast (ns)
     - at least 0
     - 275.48
   * - worst hold slack, slow and fast (ns)
     - at least 0
     - 0.154
   * - violations after detailed routing
     - 0
     - 0
   * - cells, without fillers, on a 150 x 150 um die
     -
     - 420


5 Reset Sequence
================

Each spike starts when the comparator's output CMP rises. The one-shot then
opens the isolation switch (ISO high), closes the eight reset switches
(RST high) and raises BOOST, which adds current to the OTA's first stage and
output sink. BOOST falls while RST is still closed, so the OTA settles back
at its own bias before RST opens and samples the summing node. RST opens at
the end of the pulse and ISO closes last. Part of the OTA's boost is held
until RST opens, which damps the reset loop's ring near 30 MHz. While OUT
stays above VTH, the one-shot fires again after its hold-off, so no
power-up state or overload can hold the integrator.

The timing below was measured by the comparator bench on the extracted core
with the bias schematic, in the sign-off run of commit 48ac5dd (``.ci/run`` on a clean clone). At ss_cold
the pulse and hold-off together exceed the bench's 0.5 us step, so no
re-fire period is printed there.

.. list-table::
   :header-rows: 1

   * - Interval (ns)
     - tt
     - ss_cold
     - ff_hot
   * - CMP rise to ISO rise
     - 1.60
     - 2.79
     - 1.09
   * - ISO rise to RST rise
     - 8.42
     - 10.45
     - 8.08
   * - RST pulse
     - 197
     - 270
     - 142
   * - BOOST high
     - 82.6
     - 113.8
     - 59.7
   * - BOOST fall to RST fall
     - 108
     - 149
     - 76
   * - RST fall to ISO fall
     - 9.44
     - 13.30
     - 8.19
   * - ISO high
     - 215
     - 294
     - 158
   * - re-fire period, CMP held high
     - 380
     -
     - 279
   * - comparator delay, 10 mV overdrive step from VTH − 100 mV
     - 11.79
     - 12.40
     - 10.94
   * - comparator delay under the 0.4 V/us ramp
     - 16.34
     - 17.48
     - 14.47

The step starts from VTH − 100 mV, inside the boost window. A step from
the reset level starts the tail at its rest current and misses 15 ns.

The comparator's trip point sits 0.41, 0.62 and 0.10 mV above VTH on a
10 mV/us ramp and 6.52, 6.95 and 5.80 mV above it on the range-L full-scale
ramp of 0.4 V/us, at tt, ss_cold and ff_hot. It does not move with the
boosted tail current. Its rest supply is 0.26, 0.25 and 0.52 uA, and
4.27, 3.38 and 5.93 uA with the input 100 mV below VTH.

6 Power
=======

The supply power is taken at tt in range H at full-scale input (800 nA), as
VDD times the mean supply current less the sensor current, over four whole
spike periods. The power bench places the pixel's three blocks each on a
supply ammeter of its own, and runs the counter as its synthesised netlist
on the kit's standard cells on a SPIKE of the same period and width. The
figures below are from the sign-off run of commit 48ac5dd (``.ci/run`` on a clean clone).

.. list-table::
   :header-rows: 1

   * - Block
     - Power (uW)
   * - bias
     - 0.97
   * - CTIA (OTA and capacitor bank), sensor current excluded
     - 6.72
   * - core (comparator and one-shot, extracted)
     - 4.44
   * - counter (standard cells)
     - 0.52
   * - total, limit 13
     - 12.64

The spike period in this run is 1.046 us and SPIKE is 230 ns wide. The
OTA's share holds its boost during the pulse and the part of it held until
RST opens, and the core's share holds the comparator's boosted tail near
the threshold and the one-shot's timers.

7 Limits and Errors
===================

7.1 Over-range and Gain
-----------------------

Above full scale the spike rate rises until the one-shot's re-fire period
(pulse and hold-off) bounds it, and the counter then reports 1023 with OVF
set. Cint follows the MIM corner, so the count at full scale and the onset
of OVF move with it until the per-pixel gain trim. The table below is the
model's record (``doc/records/summary.csv``, ``make records``), the count
of the third of three 1 ms frames at a constant current. The records come
from the model bench at each corner (``signoff sim``) at commit 8871c7b,
and the cells and the model have not changed since.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Count at full scale
     - OVF onset (nA)
     - OVF onset (% FS)
   * - tt
     - L
     - 945
     - 108.9
     - 108.9
   * - tt
     - H
     - 954
     - 861.7
     - 107.7
   * - ss_cold
     - L
     - 857
     - 120.8
     - 120.8
   * - ss_cold
     - H
     - 865
     - 955.8
     - 119.5
   * - ff_hot
     - L
     - 1023
     - 97.4
     - 97.4
   * - ff_hot
     - H
     - 1023
     - 770.3
     - 96.3

At ff_hot OVF sets from about 97% of full scale in both ranges, so a
full-scale current reads 1023 with OVF set there. At ss_cold a full-scale
current reads about 860 counts and OVF sets only near 120%. The dead time
of each spike, mostly the OTA's ramp tracking (1 + Cn/Cint) Cc/gm1 of
23 to 34 ns, lowers the count at full scale by about 5% at tt.

7.2 Reversed Input
------------------

A reversed sensor current drives OUT to its low rail, so no spike fires and
ISO stays closed. IIN then rises until a PMOS clamp from IIN to VDD, whose
source is a small p+ to n-well junction, conducts the whole current. Once
the current returns, the sensor's 5 pF must be pulled back to VREF before
counting resumes, which takes Cs (Vclamp - VREF) / I. The reverse bench
sources 100 nA into IIN in range L and then returns to 100 nA. The model's
clamp level comes from a block run of the bank with the same current.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - IIN above VDD with 100 nA reversed (mV), limit 700
     - 541
     - 598
     - 462
     - reverse bench
   * - first spike after the current returns (us), limit 90
     - 71.3
     - 68.0
     - 72.8
     - reverse bench
   * - recovery at 100 nA, Cs (Vclamp - VREF) / I (us)
     - 69.8
     - 66.5
     - 72.2
     - model
   * - recovery at 10 nA (us)
     - 698
     - 665
     - 722
     - model

7.3 Range Change
----------------

Changing RANGE spoils the count of that frame only, because the charge held
on unit 0 is shared with the seven parked units, which sit at VREF on both
plates, and carried into range H. The model's record
(``doc/records/range_change.csv``) gives the count of a frame whose RANGE
goes from L to H halfway through, at the same share of full scale in both
ranges, against the steady range-L count.

.. list-table::
   :header-rows: 1

   * - Corner
     - Share of full scale
     - Count of the frame
     - Steady count in range L
   * - tt
     - 10%
     - 99
     - 99
   * - tt
     - 50%
     - 485
     - 485
   * - tt
     - 90%
     - 858
     - 855
   * - ss_cold
     - 10%
     - 90
     - 90
   * - ss_cold
     - 50%
     - 441
     - 440
   * - ss_cold
     - 90%
     - 779
     - 776
   * - ff_hot
     - 10%
     - 110
     - 110
   * - ff_hot
     - 50%
     - 540
     - 538
   * - ff_hot
     - 90%
     - 954
     - 950

7.4 Leakage and Reset Residue
-----------------------------

Leakage onto the summing node must stay within 10 pA at ff_hot, 0.1 LSB a
frame in range L. The loop bench reads -5.6, -0.8 and -61.1 pA at tt,
ss_cold and ff_hot, so the budget is missed at ff_hot (Design Failure Notes
2.12). The summing node's residue when RST starts to open, read in the
transfer bench at half of full scale, is 1.83, 0.57 and 3.19 mV in range L and
-2.12, -1.71 and -2.12 mV in range H at tt, ss_cold and ff_hot, against the project's
own limit of 1.5 mV (Design Failure Notes 2.13).


8 Layout of the Core
====================

The comparator and the one-shot are drawn as one cell, ``core``, by
``layout/core.py`` with the kit's PCells, and ``make layout`` builds the
GDS under ``build/``. NMOS stand under a Metal3 routing channel and PMOS,
mirrored, over it. The comparator's input pair is common-centroid (ABBA in
two rows) with dummies, inside a substrate ring and an n-well guard ring
that keep the one-shot's switching away from it, and the 32:1 offset pair
and the boost mirror are interdigitated. Every port is labelled on metal in
the top cell. The cell is about 300 x 33 um. ``signoff run
signoff/core.toml`` found no DRC error and an LVS match, and every pixel
bench simulates the extracted netlist (capacitance only). The other blocks
are schematics with the kit's junction areas and estimated wire loads.

.. image:: core_layout.png
   :width: 100%
   :alt: layout of the comparator and one-shot core

9 Review and Open Items
=======================

The plan and the first cut were reviewed in four passes, and each finding
is kept in ``doc/design_review.rst`` with its failing case, its severity,
the change and the run that covers it (DR-1 to DR-11 for the plan, RV-1 to
RV-15 for the first cut and the revised plan). Every design failure met
since is a note in ``doc/failures.rst`` with its cause and fix, or with the
attempts made where it is still open.

The items below are not met and stand on the sign-off's pending list
(``signoff/pending``), each with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Item
     - State
   * - supply_shift_l
     - 0.429% at tt, 0.272% at ss_cold and 0.299% at ff_hot against 0.2% (sign-off run of commit 48ac5dd); the range-L train locks to the ripple and the shift moves with that lock; the corrected bench without the OTA's settling hold read 0.054% at tt and 0.276% at ff_hot, and the damping attempts are recorded (Design Failure Notes 2.8)
   * - ripple_out_l
     - 8.59 mVpp at tt, 12.47 mVpp at ss_cold and 9.97 mVpp at ff_hot against 8 mVpp (sign-off run of commit 48ac5dd), from the OTA's local pole pair near 35 MHz, with seven damping attempts recorded (Design Failure Notes 2.8)
   * - reset_residue_l
     - 1.83 mV at tt and 3.19 mV at ff_hot against at most 1.5 mV in the transfer bench, 0.57 mV at ss_cold (sign-off run of commit 48ac5dd); the reset bench, which drives the CTIA from sources, reads 0.60, 0.00 and 1.28 mV; the excess is the RST edge's feedthrough before the inverter-driven RSTB dummies move; two reset switches for the seven parallel units in place of seven met both rows at every corner but lost the transfer bench's operating point at ss_cold, so it was not kept (Design Failure Notes 2.13)
   * - reset_residue_h
     - -2.12 mV at tt, -1.71 mV at ss_cold and -2.12 mV at ff_hot against at least -1.5 mV in the transfer bench (sign-off run of commit 48ac5dd); the reset bench reads -1.08, -0.78 and -0.79 mV; the same RST edge feedthrough and the same attempt as reset_residue_l (Design Failure Notes 2.13)

Three further points are known and have no row. Most benches are over the
timepoint budget of the architecture (table in the README), because ngspice
runs every bench that holds the counter at a truncation-error tolerance of
1 (Design Failure Notes 4.1 and 4.10). The benches that hold the counter
finish only for that reason, and the "timestep too small" stops of the
kit's PSP103 devices without it are not mended. Leakage onto the summing
node is over its budget at ff_hot (section 7.4).
