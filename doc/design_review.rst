.. ============================================================================
.. design_review.rst                      review findings and their coverage
.. ============================================================================

=================================
Design Review of the Pixel ADC
=================================

1 Review of the plan
====================

The plan was reviewed before any circuit was designed, in independent passes
that were given only the requirements and the plan. Each finding below was
worked through by hand calculation, and the plan was changed where it failed.
No requirement was eased. The table lists each finding with its failing case,
its severity, the change and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - In range L the seven idle units kept one plate on OUT, so OUT carried
       1.75 pF and each reset pushed about 0.7 pC into the sensor node. At
       50 nA a frame read about 90 counts, and the full-scale ratio was near
       1.4.
     - serious
     - Units 1 to 7 are switched on both plates and parked with both plates
       at VREF in range L.
     - ``fs_ratio``, ``frame_count``, and the packet charge of each range
       printed by the transfer bench
   * - DR-2
     - Shorting Cint merged OUT with the 5 pF sensor, which the OTA could not
       settle in the pulse. The charge left on OUT grew each range-L packet
       by 6 to 10%, so the ratio came out near 7.4.
     - serious
     - The sensor pin is isolated from the summing node for the length of
       the pulse, and the OTA first stage is boosted during it.
     - ``fs_ratio``, ``linearity_l``, ``linearity_h``, and the summing-node
       residue printed by the transfer bench
   * - DR-3
     - A single folded-cascode stage sourced about 0.6 uA at ss_cold, below
       the 800 nA full scale, and its virtual ground moved 12 to 19 mV at
       800 nA, which put the ratio at 8.21 to 8.30.
     - serious
     - A PMOS common-source output stage with its own compensation follows
       the folded cascode, and every current is sized at ss_cold.
     - ``fs_ratio``, the three phase-margin rows, and the virtual-ground
       shift printed by the transfer bench
   * - DR-4
     - A shared reset switch sized at ff_hot for 5 time constants left 0.67%
       of the swing, and at ss_cold 5 to 50% of a range-H swing stayed on
       Cint.
     - serious
     - Every 250 fF unit has its own reset switch, sized for 6.2 time
       constants at ss_cold within the shortest pulse.
     - ``fs_ratio`` at ss_cold and ff_hot, and the Cint residue printed by
       the transfer bench
   * - DR-5
     - The swing-error budget used device mismatch coefficients as pair
       coefficients and left out the loads, which gave 5.0 mV against the
       4 mV limit.
     - serious
     - Pair coefficients of 5.5 mV um (NMOS) and 3.1 mV um (PMOS), loads
       included, a 2.2 mV target for each amplifier and minimum areas for
       the pairs and fold sinks.
     - ``swing_error`` over 30 fixed-seed samples
   * - DR-6
     - A one-shot that re-armed only on a falling trigger stayed idle after a
       power-up with the sensor on, because OUT rose above VTH before the
       one-shot was live.
     - serious
     - The one-shot fires again after a hold-off while its trigger stays
       high.
     - pixel bench, which powers up with the sensor on and fails on a frame
       without spikes
   * - DR-7
     - The power budget took the comparator boost window as 10% of a period
       and the counter drew nothing in d_cosim.
     - minor
     - Budget corrected, and the power bench runs the counter as its
       synthesised netlist on the kit's standard cells.
     - ``power``
   * - DR-8
     - A frame's count appears one frame after its end, so a 1.15 ms frame
       bench would stop before the count.
     - minor
     - The frame and pixel benches give one extra FRAME edge.
     - ``frame_count``, ``miscount``
   * - DR-9
     - A reversed sensor current takes Cs times the excursion over I to
       recover, about 60 periods, not one.
     - minor
     - Stated in the datasheet and predicted by the model.
     - the model bench's clamp level and the recovery record
       (``doc/records/recovery.csv``, 66 to 76 periods at full scale),
       against ``reverse_recovery`` of the reverse bench
   * - DR-10
     - A gain of 70 dB gives 0.66% of range-L error against 0.09% in
       range H.
     - minor
     - DC gain of at least 86 dB from the two-stage OTA.
     - DC gain printed by the loop bench
   * - DR-11
     - With Cint at its bcs corner, 100 nA gives about 1,075 counts, so OVF
       sets near 95% of full scale.
     - minor
     - Stated in the datasheet, and restored by the gain trim that follows.
     - the model's overflow onset in ``doc/records/summary.csv``, 97% of
       full scale at ff_hot

2 Second review
===============

A second reading of the plan against the specification found three more
cases, worked by hand without simulation. Each was then run at tt on the
first-cut circuit, and each is kept as a row.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - With a Miller capacitor from the output PMOS gate to OUT, a 50 mVpp
       10 MHz supply square wave reaches OUT with a gain near 1, because the
       range-L loop cannot act at 10 MHz. A crossing could then move by
       about 100 ns against the 20 ns that 0.2% of ten periods allows.
     - serious
     - The compensation capacitor returns to the source of the output-side
       NMOS cascode, so the output PMOS gate follows VDD. OUT still carries
       9.6 mVpp at tt, and the range-L shift is 0.37%, both on the
       pending list.
     - ``ripple_out_l`` (own row, at most 8 mVpp on OUT), ``supply_shift_l``,
       ``supply_shift_h``
   * - R2-2
     - Only the OTA first stage was boosted, so the unboosted output sink
       could not pull OUT from VTH back to VREF within the pulse, and the
       summing node ended the pulse high.
     - serious
     - BOOST also raises the output stage's sink current. The summing node
       still ends the pulse 16.6 mV high in range L at tt, because the OTA
       slews at its tail current over Cc, so the case stays open on the
       pending list.
     - ``reset_residue_l`` and ``reset_residue_h`` (own rows, within 1.5 mV),
       ``fs_ratio``
   * - R2-3
     - A supply bench that tries one ripple phase can pass a pixel that
       misses 0.2%, because the shift depends on the ripple at the first and
       last crossings, and a signed shift below zero always passes a maximum.
     - serious
     - The supply bench repeats the ripple run at eight start phases over
       one ripple period and reports the largest absolute shift.
     - ``supply_shift_l``, ``supply_shift_h``

3 Review of the first cut
=========================

The first cut of the whole pixel was read as at a design review: its
netlists, its benches, and its ramp, reset and spike waveforms at tt, ss_cold
and ff_hot from a whole sign-off run on a clean clone. The figures in the
table are from that run, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - At ss_cold ngspice stopped with "timestep too small" in the range-L
       transfer runs at 10% and 90% of full scale and in a supply run, at
       the end of a reset pulse, so linearity, the full-scale ratio and both
       supply rows had no value there.
     - serious
     - Open. The options that hid it are gone, and the stops were cut down to
       decks of seconds: each falls where a node of a few fF inside the
       one-shot jumps within one step, which ngspice's charge tolerance of
       10 fC does not see. The one-shot's timers now run on MIM capacitors
       and the end of RST no longer carries the boost, and the one-shot now
       holds no latch, but the pixel still stops in most transfer runs. The
       one-shot alone stops in 12 of 16 runs on the kit's PSP103 devices
       and in none on ngspice's BSIM4 stand-ins (``tests/cases/stops``);
       the cause is not yet located (Design Failure Notes 4.1 and 4.6).
       In the sign-off run of commit 48ac5dd every bench completed every
       run at every corner, 30 offset samples included, but only because
       ngspice runs each bench that holds the counter at a truncation-error
       tolerance of 1.
     - every bench completing at every corner without a truncation-error
       option
   * - RV-2
     - The simulation budget was three to ten times short. A steady-state
       spike cost about 470 timepoints, a power-up with the sensor on as much
       as 20 spikes, and CI took 55 minutes on 8 cores.
     - serious
     - Only the pixel bench powers up with the sensor on. The other benches
       start the sensor node at VREF and turn its current on once the bias
       is up, the maximum step follows the spike period, and every bench
       prints its transient timepoints.
     - the ``timepoints`` figure of each bench, and the elapsed minutes that
       ``.ci/run`` prints (still three to six times over, Design Failure
       Notes 4.10)
   * - RV-3
     - The summing node ended the reset pulse 16 to 20 mV above VREF in
       range L, about 2 fC a packet against the 0.1 fC of the ratio budget,
       because the pulse (44 to 74 ns) ended while the OTA still slewed.
     - serious
     - The reset sequence was rebuilt. ISO opens, RST closes, BOOST rises a few
       ns later and falls 60 to 150 ns before RST opens, and ISO closes
       last. RST lasts about 140 to 270 ns over the corners. The reset loop
       with the boost off rang at 22 MHz, which was mended at the OTA's fold
       cascodes (Design Failure Notes 2.9). The residues are read as RST
       starts to fall (Design Failure Notes 2.13). Part of the fold and
       output sink boost is now held until RST opens, which damps a ring
       near 30 MHz after BOOST falls, and the reset bench's residues are
       within 1.5 mV at every corner (Design Failure Notes 2.13). In the
       whole pixel the transfer bench reads 1.83, 0.57 and 3.19 mV in range
       L and -2.12, -1.71 and -2.12 mV in range H at tt, ss_cold and ff_hot
       (sign-off run of commit 48ac5dd), because the row reads the RST
       edge before the RSTB dummies move, so both rows stay pending.
     - ``reset_residue_l``, ``reset_residue_h`` and ``fs_ratio`` at every
       corner
   * - RV-4
     - Under the supply square wave the range-L period moved by up to 0.37%
       at tt, and OUT carried about 10 mVpp.
     - serious
     - The fold cascode gate, which carried 7% of VDD at 10 MHz, is decoupled
       (Design Failure Notes 2.11), and a 12 x 12 um clamp diode that would
       have coupled 4.6 fC a ripple edge was replaced by a PMOS clamp (2.14).
       The supply bench now holds its ripple at zero until the first edge
       and reads ten periods after the sensor node has settled. The
       range-H shift is met at every corner, and the range-L shift, 0.27
       to 0.43% over the corners, follows the lock of the spikes to the
       ripple, with OUT carrying 8.6 to 12.5 mVpp from the OTA's local pole
       pair near 35 MHz (2.8).
     - ``supply_shift_l``, ``supply_shift_h``, ``ripple_out_l``
   * - RV-5
     - The swing error's sigma was 5.3 mV over 29 samples against 4 mV, with
       the OTA at 3.9 mV and the comparator at 2.7 mV.
     - serious
     - The OTA pair is 8/1 um in two fingers, its fold sinks run in strong
       inversion on a gate line of their own, and its loads are degenerated.
       The comparator pair is 16 um2 a side with a 4/1 um load. A 30-sample
       run of the OTA alone in reset gave 1.44 mV.
     - ``swing_error`` over 30 fixed-seed samples, with each block's share
       printed by the offset bench
   * - RV-6
     - Under the range-L full-scale ramp the comparator fired about 3 mV
       before VTH at tt, so its trip point depended on the ramp rate.
     - minor
     - None needed for the 1% limit. The trip point is printed under a fast
       and a slow ramp and is carried by the model.
     - ``trip_fast_mv`` and ``trip_slow_mv`` of the comparator bench, and
       the model's agreement row
   * - RV-7
     - The main job ran the 1.15 ms frame bench, about 19 minutes of one
       core with no sign of progress.
     - minor
     - The main job runs the pixel bench with its plot. The whole frame stays
       a make target.
     - the README's first command, about 7 minutes of one core at tt with
       frames of 10 us, more than the few minutes planned
   * - RV-8
     - At ff_hot the range-L packet is 88.8 fC, so OVF sets from about 91% of
       full scale.
     - minor
     - Stated in the datasheet with the model's onset at each corner until
       the gain trim.
     - the model's overflow onset at each corner
       (``doc/records/summary.csv``), stated in the datasheet
   * - RV-9
     - The comparator's trip point moved with the boosted tail current, from
       3 mV below VTH at tt to 47 mV below at ff, 85 C and 1.08 V, which
       moved the packet by up to 12% over temperature.
     - serious
     - The second stage's sink is an eighth of the boosted tail, and its
       PMOS is one of the load's four fingers, so the stages balance at
       out1 equal to the load node at any tail current. The trip on a slow
       ramp is within 1 mV of VTH at every corner and crossing on the
       schematic.
     - ``trip_fast_mv`` and ``trip_slow_mv`` at every corner and crossing

4 Review of the revised plan
============================

The plan as revised after the first cut was read once more by hand, from its
recorded figures and the cells, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-10
     - The OTA's first stage drives Cc at the ramp slope, so the summing node
       lags VREF in proportion to the current. This acts as a dead time of
       (1 + Cn/Cint) Cc/gm1, about 25 ns in range L, which is 2.3% of the
       period at 90% of full scale.
     - serious
     - The term is in the linearity and ratio budgets and in the model's
       dead time, with Cc/gm1 taken from a block run at each corner.
     - ``cc_over_gm1_ns`` of the model bench at each corner and the
       ``model_agreement`` row
   * - RV-11
     - The swing-error sizing left out the fold sinks, whose gm is about
       twice the input pair's, so the OTA alone came to about 4.2 mV.
     - serious
     - Each device pair is referred to the input by its gm ratio. The fold
       sinks are 1/30 um fingers near 0.3 V of overdrive (gm/I about 7 per
       volt), and the comparator pair has 16 um2 a side.
     - ``swing_error``, and the noise densities printed by the loop bench
   * - RV-12
     - A reversed sensor current had no clamp. IIN rose past VDD + 0.6 V
       across thin oxide, because every junction on IIN and INN is n+ in the
       substrate.
     - serious
     - A PMOS clamp with gate and drain on VDD and its source, a small p+ to
       n-well junction, on IIN. It holds IIN 0.48 to 0.60 V above VDD at
       100 nA and couples under 1 fF of supply ripple, where a junction
       diode of the same drop coupled 90 fF (Design Failure Notes 2.14).
     - ``reverse_clamp`` and ``reverse_recovery`` (own rows, reverse bench),
       and the model's recovery record
   * - RV-13
     - The supply ripple's edges cost about 280 timepoints a microsecond, and
       a sensor started after the bias still charged 5 pF from 0 V.
     - minor
     - The ripple starts once VDD is up, and every bench but the pixel bench
       starts the sensor node at VREF.
     - the ``timepoints`` figure of the supply bench
   * - RV-14
     - The power table totalled less than the first cut measured.
     - minor
     - The table was rebased on the measured figure, and the boost covers
       only the slewing part of the longer pulse.
     - ``power``
   * - RV-15
     - Cint follows the MIM corner, so OVF sets from about 91% of full scale
       at ff_hot and only near 110% at ss_cold.
     - minor
     - The model states the onset at each corner until the gain trim.
     - the model's overflow record (``doc/records/summary.csv`` and
       ``frames.csv``)
   * - RV-16
     - The datasheet did not name where the delay's 10 mV step starts. The
       tail is boosted only in a window below VTH, so the start decides the
       figure.
     - minor
     - The start, VTH − 100 mV, is named.
     - ``comparator_delay``
