.. ============================================================================
.. failures.rst                             design failures, causes and fixes
.. ============================================================================

=========================
Design Failure Notes
=========================

Each note gives the case that failed, its cause and the change that fixed it.
A note marked open is still unresolved and stands on the pending list. Every
figure is from the schematic. Figures of the pixel (transfer, supply, offset
and pixel benches) come from the sign-off run of ``.ci/run``. The others come
from runs of the block's own bench or of a single block at one corner, made
while it was designed, and are not part of CI.

1 Bias
======

1.1 PTAT current off its law over corners
   The first core (NMOS unit pair with the resistor, PMOS mirror) gave 0.69
   times its tt current at ss_cold and 1.45 times at ff_hot. The kit's NMOS
   carries about 25% more current at 0.6 V of VDS than at 0.25 V, and the
   degenerated half ran near 0.7 V against the diode's 0.24 V. The core now
   uses a PMOS weak-inversion pair over an NMOS mirror held at equal VDS by a
   diode stack, which gives 0.745 and 1.35 times.

1.2 Cascode gate too low at ss_cold
   NC from a long narrow NMOS diode left a cascoded unit sink only 0.07 V of
   VDS at ss_cold, because the diode's gate voltage does not follow VT over
   corners. Each cascode gate is now a unit-density diode on a narrow foot in
   triode, which leaves the sink 0.16 to 0.27 V.

1.3 Zero-current state
   Without an injector the self-biased loop stays off at ss_cold. A start
   node held low by a capacitor feeds the NB stack until a PB copy charges it
   to VDD. The start-up bench fails, rather than printing a time, when the
   core never reaches 10% of its current.

2 OTA and capacitor bank
=========================

2.1 Mirror devices carried 1.5 to 5 times their ratio
   A fold sink drawn as one 6 um device carried 1.83 uA for 1.2 uA, and an
   NB device 20 um wide carried 12.3 uA for 4 uA. The kit's NMOS has a strong
   narrow-width effect, so a wide device is stronger per micron than the
   1 um unit. Every mirror device is now made of 1 um fingers (``ng``) at the
   unit's length.

2.2 DC gain 78.6 dB
   The NMOS cascodes had 1 um channels and the output sink was not cascoded.
   Cascodes of 2 um and a cascode on NC over the output sink raised the gain
   to 102 dB at tt.

2.3 Reset loop unstable with a large tail boost
   A 3 uA tail boost gave -32 degrees of phase margin in unity feedback,
   because the crossover (53 MHz) passed the output pole. The tail boost was
   cut to 1 uA, which gives 78 to 84 degrees.

2.4 OUT dip at boost turn-on
   Boost switches on the drain side shared charge from nodes parked at 0 V,
   so OUT fell 80 mV in 1 ns. The switches were moved to the source side.

2.5 Transmission gate dead zone
   The OUT-side range switch had about 240 kohm per um near 0.5 V at ss_cold.
   The PMOS well was tied to OUT and the devices were widened, which gives
   about 4 kohm.

2.6 Summing node high at the end of the pulse (open)
   With a 40 ns bench pulse at tt, INN ended about 0.1 V above VREF, which
   adds about 7 fC to every packet. In the whole pixel, with the one-shot's
   56 ns pulse, it ends 16.6 mV high in range L and 6.7 mV low in range H at
   tt (transfer bench), and the full-scale ratio still comes out at 7.95.
   When RST closes, the compensation loop turns the output PMOS on to hold
   OUT, so INN is dragged up towards 0.65 V instead of sharing charge down,
   and the whole swing then moves at the tail current over Cc, about
   8 mV/ns. Boosting the fold sinks does not help, because their extra
   current cancels through the mirror load. Variants with a smaller Cc, a
   larger tail boost, short-channel boost devices and an OUT-to-VREF switch
   either lost the reset phase margin at ff_hot or left tens of mV at
   ss_cold. A 40 ns pulse needs an input stage whose current per gm rises
   during the boost, or a longer shortest pulse.

2.7 Swing error just over its limit (open)
   The offset bench gave a sigma of 4.03 mV over 30 samples at tt against
   4 mV. The OTA contributes 3.22 mV and the comparator 2.78 mV, each above
   the 2.2 mV planned. In the OTA the fold sinks carry twice the current of
   an input device, so their mismatch reaches the input doubled. In the
   comparator the 1/1.5 um PMOS load, kept small for speed at ss_cold, adds
   about as much as the input pair.

2.8 Supply ripple moves the spike period (open)
   Under the 50 mVpp 10 MHz square wave the range-L period moved by up to
   0.37% at tt and 0.27% at ff_hot against 0.2%, and the range-H period by
   0.21% at ff_hot. OUT carried 9 to 10 mVpp against the 8 mVpp planned.
   About 0.19% is present at every ripple phase at tt, so part of the shift
   is rectified, not coupled.

3 Comparator and one-shot
=========================

3.1 Ratioed devices of unequal length
   Sense and mirror ratios came out far from their design, because VT depends
   on L in this kit. Ratioed devices now share length and finger width.

3.2 Comparator held boosted at rest
   A 2/4 um PMOS load took the headroom, so the pair entered triode and the
   sense device conducted with INP at 0.35 V (14 uA drawn). The loads were
   resized and the sensing scheme changed.

3.3 Losing-branch boost came on too late
   Sensing the losing branch of the main pair gave a few nA at 140 mV below
   VTH, which could not move the mirror gate during a 0.4 V/us ramp, so the
   boost began only 20 mV below VTH. A separate 32:1 offset pair now senses
   the approach of the threshold.

3.4 Boost mirror doubled the current
   The gain of 20 sat on the PMOS side, whose own branch carried the whole
   boost (10 uA drawn). The gain is now 1 on the PMOS side and 16 on the
   NMOS side.

3.5 Offset stack weaker than expected
   An eight-device series stack gave 198 mV of offset instead of about
   140 mV, because of body effect on the upper devices. A four-device stack
   gives 156 mV at tt.

3.6 Delay 14.2 ns at ss_cold
   The mirror load pole was slow. The load was reduced to 1/1.5 um, which
   gives 11.7 ns.

3.7 One-shot hung at ff_hot
   RST stayed high with the timer near 0.5 V, because a partial dip of the
   latch output turned the timer's recharge device on. The timers are now
   driven from the delayed copies of the latch.

3.8 Pulse 81 ns at ss_cold
   The timer ramp started after the starved non-overlap delay. It now starts
   with RST, on a 12.5 fF capacitor, which gives 44 to 74 ns.

3.9 One-shot charge 380 fC a cycle
   The inverters that read the slow timer ramps drew crowbar current. They
   are now 0.15/1 um, which gives about 300 fC.

4 Simulation
============

4.1 Timestep too small in the whole pixel (open)
   The pixel stopped with "timestep too small" near a comparator decision,
   at a time that moved with the maximum step and the sensor current.
   Another reltol, gmin, a shunt, KLU, a larger iteration limit and plain
   capacitors in place of the MIM units all failed. ngspice names the first
   node that has not converged, which is not where the fault lies. A
   truncation-error tolerance of 1 (``trtol=1``) ran every case at tt, at
   about 60% more timepoints. At ss_cold the stops remain: in the sign-off
   run two range-L transfer runs (10% of full scale at 117 us, 90% at
   1.8 us, in the burst of spikes after power-up), one range-H supply run
   and one of the 30 offset samples (at power-up) stopped, which voids those
   benches at that corner. A trtol of 0.5 or a charge tolerance of 1e-15 ran
   the failing offset case, at five to six times the time. Every stop found
   so far falls while the one-shot's pulse timer clears its latch. In the
   one-shot's own bench with TRIG held high, every stop of the first timer
   cells fell where a ramp of a few fF, or the readout output inside a kick
   loop, crossed a switching threshold (note 4.6).

4.2 Timestep too small while the one-shot fires again
   The first offset bench held the comparator input above VTH for 10 us, so
   the one-shot fired again every 136 ns, and 24 of 30 samples stopped with
   "timestep too small" as the pulse timer cleared the latch. A larger gmin
   or a tighter charge tolerance ran, at three to six times the time. The
   bench now drives the comparator from an integrator that RST resets, as
   the pixel does, so the one-shot fires once a ramp. The re-fire mode still
   runs at power-up in the pixel bench.

4.3 Counter outputs all zero in d_cosim
   d_cosim lists the nodes of a vector MSB first, so the reset input was
   wired to the spike node. The deck now lists the inputs as
   ``[reset_n frame spike]`` and the outputs from OVF down to count bit 0.

4.4 Measures lost after a second run
   After ``reset`` a second ``tran`` opens a new plot, so the first run's
   measures were gone. The values are carried in control variables.

4.5 Every spike counted twice
   The pixel bench read 36 counts for 18 spikes, and some frames read 0. An
   adc_bridge with separate low and high thresholds passes an edge through
   the unknown state, and Icarus takes both 0 to X and X to 1 as rising
   edges, so each spike and each frame edge was seen twice. The bridge now
   has one threshold at 0.6 V.

4.6 Timestep too small at a timer's threshold (open)
   With TRIG held high the one-shot bench stopped at ss_cold and
   ff_cold_high, and short decks of the same bench stopped in about half of
   the runs at maximum steps of 5, 7 and 13 ns. Each stop fell where a node
   of a few fF was driven through a switching threshold. The tail ramp had
   only its 2 fF wire load, and the long timers were read through a kick
   capacitor from a 0.15/1 um inverter whose output carried about 1 fF.
   ngspice's truncation-error check holds every charge to at least its
   charge tolerance of 10 fC, so such a node is not seen by the step control.
   The circuit is idle between events and the step grows to its maximum, and
   a whole regeneration then falls inside one step. Newton fails there and
   does not recover at any smaller step. Every timer now discharges a MIM
   capacitor of at least 1.7 um square (about 10 to 27 fF on each ramp) from
   parallel NB units, and the kick capacitors were removed. A long timer is
   read by an inverter with a 2 um PMOS, whose output pulls its ramp down
   through a 0.15/1 um NMOS. The oneshot bench then runs at tt, ss_cold,
   ff_hot and at the ss_hot_low, ff_hot_low and ff_wcs crossings, and the
   short decks run at maximum steps of 2, 5, 7, 10 and 13 ns at the three
   corners. The ff_cold_high crossing still stops at 6.77 us and ss_bcs at
   1.83 us, the latter where the hold-off ramp starts to regenerate after a
   10 ns step. A pulse read at a 13 ns maximum step is also 4 to 6% shorter
   than at 2 ns, so the long ramps' ends are not resolved at large steps.
   The pixel bench at ss_cold still stops at 7.83 us, with node vref named.

5 Drawn core
============

5.1 Comparator delay on the extracted core
   On the extracted core the 10 mV step gave 22.3 ns at ss_cold, 14.3 ns at
   tt and 10.6 ns at ff_hot, against 15 ns. The layout put 12 to 18 fF on
   out1 and 8 to 14 fF on gain, where the schematic's estimate was 2 fF. At
   ss_cold the clamp gated from the tail held out1 near 1.0 V, close to VDD,
   so the decision slewed out1 down by about 0.4 V at the small current that
   a 10 mV overdrive gives, and then slewed gain. A clamp gated by an NMOS
   follower of load brought ss_cold to 17.1 ns. Out1 still started 190 mV
   above load and had to fall about 130 mV below it, at about 15 mV/ns,
   before the output stage turned on.

   The output inverter now stands at the end of the comparator's rows, beside
   the one-shot's first devices. The input pair's rings stand between the
   tail and the output stage, with the output branch on the inner slots and
   the loads centred over the pair. The decision net fell from 35 to 12.5 fF.
   Out1, load and gain carry 13.8, 18.5 and 7.4 fF, and at ss_cold each
   femtofarad on out1 or gain still costs about 0.2 ns. The circuit changed
   in four places. A wider clamp device and a shorter follower hold out1
   125 mV above load. The input pair is 16/1 um, still 16 um2 a side, and
   runs in weak inversion. The output stage is two load fingers over a
   quarter of the tail and draws that current only after the decision. The
   offset pair's tail is a 2/8 um device on NB, which carries 0.21 to
   0.23 uA at every corner where a unit copy gives 0.15 uA at ss_cold and
   0.32 uA at ff_hot, and the boost is 20 times the sense current. The
   boosted current rose from 2.5 to 3.4 uA at ss_cold and fell from 5.0 to
   4.3 uA at tt.

   The extracted core now gives 12.1 ns at ss_cold, 11.5 ns at tt and
   10.9 ns at ff_hot, with the slow trip point 0.1 to 0.6 mV above VTH. The
   five crossings on the schematic give 6.3 to 7.6 ns. The comparator's mean
   current over a range-L full-scale period at tt, on the schematic, fell
   from 2.96 to 2.60 uA, and its offset sigma over 28 of 30 samples at tt
   from 1.3 to 1.1 mV. A load of eight 1/0.5 um fingers gained a further
   1.5 ns but raised that sigma to at least 1.7 mV, and a first inverter
   with a lower threshold gained 0.5 ns but put the trip point 1.2 mV below
   VTH at ff_hot_low. Neither was kept.

   The long decision track had coupled 12 fF into NB and lifted it by about
   9 mV during each pulse, which sped up every timer of the one-shot. Without
   it the extracted pulse at tt is 420 ns, against 361 ns before.

   The bench runs at all three corners on the extracted core and at the five
   crossings on the schematic. With INP held 10 or 20 mV above VTH for 8 to
   11 us, so that the one-shot fires again, the extracted core ran at every
   corner at maximum steps of 2, 5 and 10 ns. At ff_hot it stopped with
   "timestep too small" once at 15 ns and once at 20 ns, and ran at 25 ns
   and in two other runs at 15 and 20 ns. Both stops fell about 175 ns into
   a pulse, where the boost timer's ramp crosses its readout threshold
   (note 4.6), while the comparator stood settled.

   On the schematic, without wire loads, the pixel bench at tt now stops at
   52.9 us at a comparator decision, where the first inverter's output and
   the decision net flip within about 0.3 ns on 3 to 5 fC. With the extracted
   core in their place the pixel bench runs at tt and ss_cold and counts
   every spike.
