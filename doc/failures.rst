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

   With the reset loop mended (2.9) the reset bench, which follows the
   one-shot's pulse lengths, leaves the summing node within 1 mV of VREF in
   range L at every corner and crossing but ff_wcs (1.43 mV). A five-unit
   tail boost had left OUT 120 mV above VREF when BOOST fell at
   ff_cold_high, so the boost now has seven units. The fall of BOOST still
   kicks OUT up by 50 to 70 mV, because the 25-unit output boost sink turns
   off faster than the gate of XMout can follow, and the loop then settles
   in 40 to 60 ns.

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

   In the sign-off run of commit 2495d1b, on the extracted core with the
   OTA's first stage on four tail units, the range-L shift read 0.502% at
   tt and 0.175% at ff_hot, the range-H shift 0.065% and 0.069%, and OUT
   carried 8.92 and 9.71 mVpp in range L. The 85.7 mVpp of an earlier run
   is not seen again. The same bench at tt with the OTA of six tail units
   put back, everything else as in that commit (``signoff sim``), read
   0.370%, 0.047% and 8.79 mVpp, so the lower first-stage current costs
   about 0.13% of range-L shift; the row is missed with either OTA.

   Most of the 0.502% at tt came from the bench, not from the ripple. A
   pulse source sits at its first level until its delay, so every ripple
   run powered up at 1.175 V and fired one spike at 1.07 us that the clean
   run did not. Its first spike after the sensor came on then fell 0.32 us
   later. The sensor node settles from VREF to the level the summing node
   keeps during the ramp over about five periods at tt, and the periods are
   short while it does. The last ten periods of a 17 us run began inside
   that settling, where the ripple runs were further on (919, 1017 and
   1053 ns for the first three periods, against 857, 977 and 1039 ns). A
   scratch copy of the bench (extracted core, tt, range L) gave +0.275 to
   +0.502% over the eight phases, as the sign-off run did, and this is the
   part present at every phase. With the ripple held at zero until its
   first edge the phases gave -0.450 to +0.078%, still inside the settling,
   and over the last ten periods of a 26 us run -0.041 to -0.057%. Settled,
   the spikes lock to the ripple, five periods to 53 ripple periods
   (1060.0 ns against 1060.4 ns clean), so the ten-period mean hardly
   depends on the phase. Over those periods the mean of INN during the ramp
   rose by 0.015 to 0.021 mV and the packet fell by 0.04 to 0.06 fC, so
   nothing of note is rectified on the summing node.

   The supply bench now cancels the source's first level until the ripple
   starts, and each run lasts 26 us, because the sensor node takes eight
   periods to settle at ss_cold (629 to 1172 ns). On the extracted core it
   reads 0.054% in range L and 0.071% in range H at tt, and 0.276% and
   0.040% at ff_hot, with 9.27 and 9.26 mVpp on OUT in range L. At ff_hot
   the range-L train is pulled towards two periods in 19 ripple periods and
   slips by one ripple period every nine or ten periods (the periods of
   about 969 ns). A window of ten periods without a slip reads 951.7 ns
   against 954.3 ns clean, and one with a slip reads near the clean period,
   so the shift there is coupled through the trip, not rectified, and
   supply_shift_l and ripple_out_l stay missed.

   The OUT ripple comes from the OTA's own loop. A scratch deck of bias,
   ota, capbank and the comparator's schematic at their operating points
   at tt, with an ac source on VDD, gives the transfers below in dB. PB, PC
   and the stage node are given against VDD, and the comparator as referred
   to its input. The reset rows hold RST and ISO high, with BOOST high where
   named.

   ====================== ===== ===== ===== ===== ===== ===== ===== ===== ==========
   Case                   MHz   OUT   INN   NB    PB    NC    PC    stage comparator
   ====================== ===== ===== ===== ===== ===== ===== ===== ===== ==========
   range L, ramp          10    -26.7 -50.8 -37.1 -26.6 -27.6 -13.6 -34.9 -22.5
   range L, ramp          30    -13.0 -33.6 -36.4 -25.9 -29.1 -14.8 -9.4  -25.8
   range L, ramp          50    -18.3 -35.2 -38.6 -25.9 -31.5 -13.5 -11.6 -23.9
   range H, ramp          10    -25.5 -35.3 -37.0 -26.6 -27.2 -13.7 -20.9 -22.5
   range H, ramp          30    -27.9 -34.6 -37.6 -25.9 -33.7 -14.1 -14.6 -25.8
   range L, reset, boost  10    -35.1 -34.9 -39.1 -27.7 -28.9 -13.9 -30.7 -22.4
   range L, reset, boost  30    -23.2 -23.0 -39.9 -26.9 -39.7 -15.5 -21.3 -25.9
   range L, reset         10    -27.5 -27.5 -37.2 -26.6 -28.5 -13.9 -27.5 -22.5
   range L, reset         30    -9.1  -9.2  -37.7 -26.0 -28.9 -15.9 -8.2  -25.9
   ====================== ===== ===== ===== ===== ===== ===== ===== ===== ==========

   In range L, OUT/VDD peaks at 0.225 near 35 MHz, where the local loop of
   Cc, the NMOS cascode, the stage node and XMout has its pole pair, so the
   third and fifth harmonics of the square wave make most of the OUT
   ripple. The same pair rings after BOOST falls (2.13) and stands at
   -9.1 dB in reset with the boost off, while the 2 pF of range H damps it
   during the ramp. INN follows OUT through the feedback factor. With the
   OTA's supply pins split, XMout's source alone gives 0.276 on OUT at
   30 MHz, because its gate does not follow VDD there, and the tail, the
   loads and the bias lines largely cancel each other. Ideal bias lines
   left OUT/VDD at 0.061 and 0.214 at 10 and 30 MHz (0.044 and 0.208 with
   the bias cell), so PC, which follows only 79% of VDD, is not a path. The
   comparator refers -22.5 dB of VDD to its input, which with the OUT
   ripple sets the timing of each trip and so the lock.

   Damping the pole pair at the stage node or at OUT moved the phase of the
   reset ring and worsened the residues at ff_hot, so none of the changes
   below was kept. The loop and reset benches (schematic) give the reset
   margin and the residues in range L and H at tt, ss_cold and ff_hot,
   against 72.6, 72.7 and 67.7 deg and 0.65/-3.00, 0.05/0.07 and
   3.36/-0.64 mV without them.

   ============================== ================ =====================================
   Change                         Margin (deg)     Residues (mV)
   ============================== ================ =====================================
   21 fF from stage to VDD        69.9, 70.5, 64.3 -1.44/-1.30, 0.27/-1.64, 0.36/-10.86
   11 fF from stage to VDD        71.2, 71.6, 66.0 -0.16/-3.80, 0.25/-1.11, 3.68/-6.34
   152 fF from OUT to VSS         69.8, 70.4, 64.0 -1.44/2.10, -1.85/2.57, -7.02/-11.34
   97 fF and 40 kohm, stage-VDD   63.4, 65.0, 57.2 -0.30/-3.03, -0.11/-1.12, 1.04/3.00
   48 fF and 40 kohm, stage-VDD   67.0, 68.2, 61.0 0.61/0.05, -0.03/0.00, -4.46/-6.40
   48 fF and 20 kohm, stage-VDD   66.7, 68.0, 60.5 0.86/0.84, -0.18/0.30, -5.95/-7.59
   ============================== ================ =====================================

   In the scratch copy of the bench at tt (26 us, ripple from zero) the
   21 fF capacitor brought OUT to 7.42 mVpp with a shift of 0.133%, and the
   48 fF and 40 kohm network to 8.22 mVpp with 0.162%. In the ac deck a
   resistor of 1 to 30 kohm in series with Cc raised the peak to 0.227 to
   0.331, a cascode of 8 or 16 um raised it to 0.248 or 0.297, and Cc of 12
   or 10 um lowered it only to 0.214 or 0.203. The OUT ripple thus waits on
   the same remedy as the reset ring of 2.13.

   With the first form of the settling hold of 2.13 in place, about 21 fF
   of MIM from the stage node to VDD no longer moved the residues out of
   their limit (reset bench, schematic: 0.54/-1.05, -0.05/-0.95 and
   0.97/-0.93 mV) and kept the reset margin at 69.8, 70.5 and 64.3 deg.
   In the supply bench at
   ff_hot (extracted core) it gave 0.280% in range L and 0.038% in range H,
   with 8.89 mVpp on OUT, so neither row was met there, and at tt one of
   its runs stopped with "timestep too small" at 5.0 us. It was not kept.

   In the sign-off run of commit 847d3cb, with the corrected bench and the
   settling hold of 2.13 in its final form, the range-L shift read 0.429%
   at tt, 0.272% at ss_cold and 0.299% at ff_hot, and the range-H shift
   0.070%, 0.070% and 0.050%, so supply_shift_h is met at every corner.
   OUT carried 8.59, 12.47 and 9.97 mVpp in range L. Without the hold the
   same bench had read 0.054% at tt, so the range-L figure at tt moves by
   several tenths of a percent with the state of the reset, which points
   to where the spike train locks to the ripple rather than to a fixed
   coupling path. That lock, and
   the OTA's pole pair near 35 MHz that makes the OUT ripple, are the open
   causes.

2.9 Reset loop rang with the boost off
   In reset with BOOST low, the state in which RST opens, the loop had a pole
   pair near 22 MHz: -2.5 deg in range H at tt, 3.9 deg at ss_bcs and
   23.9 deg at ff_hot, and the summing node rang at about 25 MHz after
   BOOST fell. Neither the reset switches nor the range-H plate nets caused
   it, since an ideal short from OUT to INN left it in place. Cc returns to
   fold_stage, where the input current also enters, and there it sees the
   NMOS cascode's 1/gm. The pole of Cc on that 1/gm, gmc/Cc, lies at the
   loop's crossover gm1/Cc whenever the cascode carries the input device's
   current, as it did (3 units each, 14.7 and 14.9 uS at tt). The local loop
   of Cc, cascode, stage and output then has a quality factor near 3, and
   the main loop's gain at its peak is about gm1/gmc, or 0 dB, whatever Cc,
   the load or the output current. That is why a larger Cc, more output
   sink units and fold boost units did not remove it.

   The fold sinks now carry nine units, so each cascode carries twice an
   input device's current. The sinks' fingers grew to 1/30 um, which keeps
   their offset share. The loads, which now carry six units, have 40 kohm
   rppd resistors in their sources, shorted while BOOST is high, so their gm
   and offset share stay as before. The output sink has twelve units and Cc
   is 14 x 14 um. Returning Cc to the PMOS cascode source gave 74 to 88 deg
   but let load_stage follow VDD, which cost 20 dB of supply rejection at
   10 MHz, so it was not kept. In the loop bench the reset margin is now
   68.5 deg at tt, 68.2 deg at ss_cold and 64.0 deg at ff_hot, and 60.2 to
   72.6 deg at the five crossings. A fixed-seed mismatch run of the OTA
   alone in reset, 30 samples at tt, gave a sigma of 1.44 mV against
   1.54 mV before.

2.10 Fold sinks left in triode by NC
   Fold sinks in strong inversion need 0.25 to 0.32 V across them, and NC
   leaves 0.19 to 0.22 V. A local gate line for the sinks and another for
   the fold cascodes hold the fold nodes near 0.40 V at every corner.

2.11 Cascode gate carried supply ripple
   The fold cascode gate followed 7% of VDD at 10 MHz through the feed's
   drain junction, and both fold nodes carried it onto Cc and OUT. A 0.5 pF
   MIM capacitor to VSS on that gate cut OUT/VDD from -19.6 to -27 dB at tt.
   Decoupling PC to VDD did nothing, and 100 fF from the stage node to VDD
   cut the reset phase margin to 44 degrees.

2.12 Leakage onto the summing node at ff_hot (open)
   The loop bench reads 56.9 pA at ff_hot against a 10 pA budget. The input
   device alone has 11.2 pA of gate tunnelling current at ff_hot (6.4 pA
   from the source overlap, 2.8 pA from the drain overlap and 2.0 pA from
   the channel), so the budget cannot be met with 8 um2 of gate on INN. The
   remainder comes from the switches on the summing node.

2.13 Summing-node residue in range H (open)
   Read where RST crossed VDD/2, the range-H summing node sat 2.1 to 3.5 mV
   below VREF at tt, ss_cold, ff_hot and three crossings, 9.6 mV at ff_wcs
   and 16.5 mV at ff_cold_high. At the corners this was the reset switches'
   own charge injection, which they release in the first part of the RST
   edge and which the RSTB dummies take back once RSTB passes VREF plus a
   threshold. The node is settled 2 ns later. The residue rows hold the
   charge left on the summing node at the end of the pulse to 0.1 fC, a
   line of the ratio budget apart from the 0.3 fC of injection, so the
   transfer and reset benches now read the residue where RST starts to fall
   (90% of VDD), while the switches still conduct. The injection goes into
   the packet and is judged by the full-scale ratio. Read there, the reset
   bench gives 0.21 and -0.76 mV (range L and H) at tt, -0.18 and -0.79 mV
   at ss_cold, and 1.32 and 2.13 mV at ff_hot, where the shortest pulse
   leaves range H unsettled. At ff_cold_high and ff_wcs OUT has not reached
   VREF when BOOST falls in range H, so the residue there is slewing and
   settling as well. Bottom-plate dummies for units 1 to 7 removed a further
   8 mV dip at the edge, because the unit switches' bottom half of the
   charge went uncompensated onto OUT.

   With the OTA's tail cut from six units to four (2.15) the reset bench
   gives 0.65 and -3.00 mV (range L and H) at tt, 0.05 and 0.07 mV at
   ss_cold, and 3.36 and -0.64 mV at ff_hot. The summing node's waveform
   in range H at ff_hot shows the cause, which was present with six units
   too: when BOOST falls, the 25-unit output boost sink turns off at once,
   OUT jumps by 50 to 90 mV, and the loop then rings at about 25 MHz,
   losing about half its amplitude each half cycle, for the 80 ns left
   before RST opens. The summing node swings by up to 50 mV in that ring,
   beyond the pair's linear range, so the first stage slews at its tail
   current over Cc, and four units slew a third slower than six. Each
   residue is the phase of that ring where RST opens, and so it moves from
   corner to corner. Two attempts did not damp it. A 0.5 pF capacitor on
   each of PC and NC held those lines, which the boost's edges had kicked by
   87 and 55 mV, within 15 mV, and the ring stayed. A slow release of the
   output boost sink, its switch's gate discharged through a 0.15 um wide
   NMOS of 10, 20 or 40 um, delayed the jump and moved the ring's phase:
   range H at ff_hot read -2.8, 4.1 and 14.3 mV. A third attempt released
   the first stage's boost (tail, fold sinks and load bypass) 20 to 30 ns
   after the output sink's, from a node discharged by four NB units. The
   boosted stage took the jump from the output sink within 20 ns, but its
   own release then started the same ring, and the residues read -1.32 and
   0.15 mV at tt, -0.34 and -5.04 mV at ss_cold, and -6.61 and -9.39 mV at
   ff_hot. None of the three was kept. The ring's downward half is limited
   by the output sink's 2.4 uA at rest on about 0.9 pF, about 2.7 mV/ns,
   where a 40 mV ring at 25 MHz needs 6 mV/ns, so the remedy lies in the
   output stage's pull-down during the pulse's last part, which is not
   built; the residue rows stay pending with the reset bench's figures.

   The ring is not a matter of slewing alone. With BOOST low and RST
   closed the loop crosses over near 7 MHz, but Cc working into the fold
   cascode puts a pole pair near 30 MHz, and the gain margin there was 6.0
   to 6.7 dB in range H (the loop bench's settle cases, read from its loop
   gain). A small charge step on the summing node rang at 30 MHz in the
   same way. A fourth attempt held part of the boost until RST opened.
   Four of each fold sink's twelve boost units (2 um channels on NB) and
   six of the output sink's twenty-five were switched by RSTB through an
   inverter in the OTA, in place of BOOST, so that once BOOST fell the
   cascodes carried twice their rest current and the output sink 18 units.
   The margin rose to 12.1 to 14.9 dB in range H and the ring decayed
   within about one cycle. The reset bench (schematic) gave 0.61 and
   -1.03 mV (range L and H) at tt, 0.04 and -0.82 mV at ss_cold, and 1.28
   and -1.26 mV at ff_hot, all within their limit, with the reset margin
   at 72.5, 72.7 and 67.7 deg. Opening RST 15 ns earlier at ff_hot gave
   1.60 mV in range L, and the one-shot on the extracted core lets BOOST
   fall 76 ns before RST there (comparator bench), 3 ns less than the reset
   bench allows. The power bench at tt read 12.73 uW against 12.23 uW.

   Its first form set the OTA's offset at the moment RST opens. In the
   sign-off run of commit 2926310 the offset bench's 25 completed samples
   at tt (5 of 30 stopped with "timestep too small") gave a swing-error
   sigma of 4.04 mV against the limit of 4 mV, with the OTA at 4.29 mV,
   where the 29 samples of the earlier run had 1.88 and 1.63 mV. Each held
   fold unit was a 4 x 2 um device on NB carrying about an input device's
   current, so its mismatch reached the input nearly whole. The held fold
   units are now two stacks of eight 1 x 2 um fingers in series, the same
   four units of current on four times the gate area. The reset bench
   (schematic) then gives 0.60 and -1.08 mV at tt, 0.00 and -0.78 mV at
   ss_cold, and 1.28 and -0.79 mV at ff_hot, and the offset bench at tt
   (``signoff sim``, extracted core) a sigma of 3.26 mV over 28 of its 30
   samples, two having stopped, with the OTA at 2.83 mV and the comparator
   at 1.88 mV. Stacks of three by twelve and four by sixteen fingers, with
   more area, slowed the fold nodes and read 1.73 and 2.73 mV in range L at
   ff_hot. The loop bench gives reset margins of 72.8, 73.1 and 67.7 deg at
   tt, ss_cold and ff_hot, and the power bench at tt 12.64 uW. Held units
   that share the fold sinks' own 45 um
   gate line would keep the offset lower, but their gates would load that
   slow line at each release, and they were not tried. Three other
   variants were not kept. Holding output sink units alone left the
   ring in place: with twelve of the twenty-five held, range H read
   -2.99 mV at ff_hot, and with all twenty-five, -1.66 mV. Six held units
   a fold sink left the degenerated loads 62 mV at ss_cold, and the residue
   read -4.09 and -5.23 mV there. Hold switches driven from RST directly
   read up to 1.3 mV nearer zero, but only because their gates slowed the
   bench's RST edge and so moved the reading.

   In the sign-off run of commit 48ac5dd the transfer bench, the whole
   pixel on the extracted core, read 1.83, 0.57 and 3.19 mV in range L and
   -2.12, -1.71 and -2.12 mV in range H at tt, ss_cold and ff_hot, about
   1 mV beyond the reset bench. Scratch copies of its deck, one run at 50%
   of full scale each, reproduce these figures. Read 2 ns before RST starts
   to fall, the summing node is within 0.6 mV of VREF at every corner in
   both benches, so the settling is the same and the difference lies in
   the RST edge itself. The row reads where RST passes 90% of VDD. In the
   reset bench RSTB is the ideal complement of RST and has already risen
   to 0.12 V there, but in the pixel RSTB comes from an inverter and is
   still at 0 V, reaching 10% of VDD 130 to 300 ps later, and the
   extracted core's RST falls from 90 to 10% in 0.21 to 0.36 ns against
   the bench's 0.8 ns. Until the dummies move, the reset gates' share of
   the edge is uncompensated. In range L the seven parked units' switches
   push it into VREF through the parking switches and the bench's 1 kohm
   VREF source (VREF
   -2.57 mV at the reading at tt, -12 mV at its peak), and in range H the
   eight switches push it onto the summing node. BOOST timing, the sensor
   node, ISO and NB were ruled out, and a slower RST fall (1.62 to 1.80 mV
   in range L at tt) did not help. Driving RST through a pass gate from
   the same node as RSTB's inverter moved the reading by about 0.05 mV per
   ps of skew, and its best sizing still read 2.82 and -1.86 mV at ff_hot.

   The seven units of range H share both plates, so their seven reset
   switches are in parallel. With two of them in place of seven, the
   transfer bench (``signoff sim``, extracted core) read 0.435 and
   -0.770 mV at tt, 0.031 and -0.619 mV at ss_cold, and 1.114 and
   -0.556 mV at ff_hot, all within their limit, with the reset margin at
   72.8, 73.1 and 67.9 deg, the reset bench within 0.8 mV, the comparator
   delay unchanged, 12.648 uW at tt and a swing-error sigma of 3.68 mV
   over 30 samples. One switch left 10.99 mV in range H at ss_cold in the
   reset bench, because the units had not discharged when RST opened, and
   four read 2.02 mV in range L at ff_hot. With two switches, however, the
   transfer bench's operating point at ss_cold was not found (gmin and
   source stepping failed), and ngspice's transient start left IIN at
   0.145 V in place of 0.35 V. The runs then spent eight or nine spikes
   recovering, so range L read 7.12% of linearity and the ratio 8.375.
   The settled period was unchanged. Whether the operating point is found
   varied with the switches' total width without a pattern (found at 0.5,
   2 and 3.5 um, not at 1, 1.5 and 7 x 0.15 um), and its failing node was
   not located, so the change was not kept and both residue rows stay
   pending.

2.14 Clamp diode coupled the supply ripple into the packet
   The first clamp on IIN was a 12 x 12 um p+ to n-well diode, sized for a
   0.69 V drop at 100 nA and -20 C. Its 90 fF between IIN and VDD put 4.6 fC
   of each 50 mV ripple edge into the integrator, an 18 mV step on OUT in
   range L, which can move a ten-period mean by up to 0.9%. The clamp is
   now a PMOS with gate and drain on VDD and its source on IIN. It holds IIN
   0.48 to 0.60 V above VDD at 100 nA over the corners, couples well under
   1 fF, and leaks 8 pA at ff_hot with its 8 um channel.

2.15 Supply power over its limit
   The power bench gives 18.1 uW at tt (17.05 uW for the pixel and
   1.04 uW for the counter) against 13 uW, up from 9.76 uW in the first
   cut. The OTA carries about twelve more units since its reset loop was
   mended (2.9), about 2.9 uW, the comparator's mean current over a
   one-microsecond window with one decision rose from 2.5 to 4.9 uA at tt
   with its 24-times boost and clamp follower, and the one-shot's timers now
   run from parallel NB units. The budget has not been rebalanced yet.

   The one-shot without a latch, whose ramps are charged once at the start
   of each pulse, brought the power bench to 14.39 uW at tt (13.35 uW for
   the pixel, 1.04 uW for the counter, period 1.038 us). At rest the bias
   draws 0.80 uA, the OTA 4.34 uA against its 3.0 uA share and the core
   0.26 uA; the comparator's boost, about 3 to 4 uA on average against its
   1.6 uA share, is the largest dynamic part.

   A deck with one supply source a block, on the schematic core at tt in
   the power bench's conditions, gave 0.81 uA for the bias, 6.35 uA for the
   OTA (sensor current taken out), 2.54 uA for the comparator and 0.64 uA
   for the one-shot. The OTA rested at 6.2 uA: six tail units, twelve load
   units that the nine-unit fold sinks draw, and twelve output sink units.
   Two changes bring the power bench to 12.23 uW at tt with the extracted
   core (11.72 uW for the pixel, 0.51 uW for the counter, period
   1.046 us). The counter holds only its 16-bit Gray value and increments it
   through its decoded binary, so SPIKE clocks 16 flip-flops in place of
   32, which halved the counter's power; SPIKE's load in the benches fell
   from 86 to 44 fF. The OTA's first stage went from six tail units to
   four, with its fold sinks from nine units to six (1/45 um fingers, so
   each cascode still carries twice an input device's current) and its
   loads from six to four. The reset phase margin rose from 64.0 to
   67.7 deg at ff_hot, the white input noise from 82 to 100 nV/rtHz and the
   ramp lag at tt from 19.4 to 27.7 ns in range L (loop and reset benches,
   schematic). The output sink kept its twelve units: nine saved another
   0.7 uW, but the reset bench then left range H 10.6 mV off VREF at
   ff_hot.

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

3.10 Trip point moved with the boosted tail
   Over 30 offset samples the comparator tripped about 10 mV early on a slow
   ramp, and 47 mV early at the ff, 85 C, 1.08 V crossing. The second
   stage's sink was a fixed unit current while the first stage's current
   grows with the boost. The sink is now an eighth of the tail, with XM15 one
   of the load's four fingers, so at balance XM15 carries the sink current
   whatever the tail. The trip on a 10 mV/us ramp is now within 1 mV of VTH
   at every corner and crossing.

3.11 Delay of 19 to 21 ns with the trip at balance
   With a true 10 mV overdrive, out1 sat at VDD and had to swing about
   0.55 V to the load's level. A clamp from out1 to the load node, a 24-times
   boost and shorter load fingers brought ss_cold to 13.5 ns.

3.12 Delay of 18.3 ns at ss, 85 C and 1.08 V
   The input pair sat in triode at balance (VDS 0.11 V against VDSAT
   0.15 V), which left XM15 no overdrive. Wider load fingers gave 13.7 ns.

3.13 Offset bench without a value
   On the 5 mV/us ramp the one-shot fired before the comparator output
   reached VDD/2, and RST reset the bench's integrator, so two of four
   samples gave no trip. The bench now reads the trip where ISO rises, which
   is where the pixel ends a ramp.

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

   Without ``trtol=1``, with the new blocks and the extracted core, the
   stops are more frequent. In the sign-off run of this state the transfer
   bench stopped in 8, 6 and 6 of its ten runs at tt, ss_cold and ff_hot,
   mostly at the low currents, whose maximum step is a fortieth of a long
   period (up to 250 ns). The supply bench, at a 25 ns maximum step,
   stopped in none of its 18 runs at tt, one at ff_hot and two at ss_cold.
   Two of the 30 offset samples, the pixel bench at ss_cold and the
   reverse bench at every corner (after its measures) stopped too. The
   cases were cut down to decks that run in seconds. A deck of the bias and
   the one-shot alone, its trigger pulsed every 1.4 us at a 27.8 ns maximum
   step, stops, and the comparator alone on the same ramps does not. The
   one-shot's set/clear latch alone does not stop. A stop falls where a
   node of a few fF jumps within one step, either a readout inside a
   regenerative loop or a stack node kicked by a trigger edge (set_mid,
   pushed from 0.99 to 1.08 V by the gate-drain capacitance of XM1).
   ngspice's truncation-error check holds each capacitor's charge only to
   its charge tolerance of 10 fC, so such a node does not limit the step.
   With 15 fF on the three readout outputs the one-shot deck ran through,
   and with 5 fF it still stopped. In a range-L transfer case the options
   ``method=trap``, a charge tolerance of 1e-16 or a 5 ns maximum step ran
   through, at 0.9, 4 and 1.7 times the timepoints, while trap also stopped
   in eight of the ten transfer runs on the extracted core. These options
   were used for diagnosis only. The mend belongs in the one-shot's cell,
   where every node inside a regenerative loop and every node whose
   switching sets a time must carry a defined capacitance. The cell of this
   state does not do so yet.

   The one-shot with no latch (note 4.6), with 15 fF on every sense node,
   did not end the stops in the whole pixel. The range-L transfer case at
   ss_cold still stopped in 8 of 10 runs, each time at a comparator decision
   or at the end of a pulse inside a long step, and ngspice named a node
   that does not matter (vref, with VREF from a 1 ohm source too, and iin,
   the PTAT node, the one-shot's trigger). Sixteen first decisions of range
   L were run a case, from the bias-up state: the extracted core stopped in
   4 of 16, the core's schematic in 9, the one-shot with TRIG held low in
   none, with its outputs left open in 2, with an ideal NB in 5, without ISO
   in 1, without BOOST in 2 and without RST in 5. A maximum step of a
   hundredth of the period stopped in none and a two-hundredth in 2, so the
   count does not fall with the step. Breakpoints 1 ns apart around the
   decision ran every case. An iteration limit of 100 and a reltol of 1e-3
   did not help; an absolute current tolerance of 1e-11 stopped in 2 of 16
   and was used for diagnosis only. The smallest deck that still stops is
   the one-shot on an ideal NB driving two inverters, its TRIG a sine with
   no breakpoint: 10 of 16 runs stopped. A one-shot built on a reset-first
   set/clear latch, its ramps held by the pulse and charged by switched unit
   sources, stopped in 11 of 16 and was not kept. Reading ngspice's source
   suggests a cause in the simulator rather than in the cell: after a
   Newton failure the iteration is not restarted from the last accepted
   point, and the compiled device models are evaluated at the previous
   iterate with no predicted start, so every retry at a smaller step begins
   from the failed iterate and the step falls to its floor (the last step
   of each stop is the maximum step times 1.25e-12, after 14 cuts of 100
   iterations). No deck proves this yet.

   The decks in ``tests/cases/stops`` run the one-shot's netlist alone on an
   ideal NB, its trigger a sine squared by two inverters, at sixteen
   trigger frequencies (``tests/cases/stops/run.sh``, not run by CI). On the
   kit's PSP103 devices, 12 of 16 runs stopped at a 250 ns maximum step (at
   most 26,674 timepoints a run) and 8 of 16 at 50 ns (25,566). The same
   netlist on ngspice's built-in BSIM4, generic devices with a 0.4 V
   threshold under the kit's names and NB moved to 0.465 V for the same
   0.2 uA unit, stopped in none of 16 at 250 ns (at most 32,828 timepoints)
   and gave a pulse of 164 ns against 150 ns on PSP103. The inverters and a
   15 fF load alone stopped in none on PSP103. Taking parts out of the
   one-shot on PSP103 gave 4 of 16 without the hold-off timer, one of 16 with
   the pulse timer and the non-overlap delay alone, and none with the pulse
   timer alone. So the stops follow the number of switching events in a long
   step and the device model, not one node of the cell. These are the third
   and later attempts on this fault; the transfer, supply, offset and reverse
   rows stay pending with their best figures. The pixel bench now completes
   at every corner.

   The pixel bench completes because ngspice lowers the truncation-error
   tolerance from its default of 7 to 1 in any circuit that holds an XSPICE
   device (ngspice's own rule, which ``set xtrtol`` overrides), and the
   pixel and frame benches hold the counter in d_cosim behind an adc_bridge.
   The transfer, supply, offset and reverse benches hold no XSPICE device
   and run at 7. The pixel bench at ss_cold, cut to 32 us, stopped at
   8.1 us without the counter and its bridges, and ran through with an
   adc_bridge on SPIKE alone. At tt the same decks took 456 accepted
   timepoints a steady-state spike without the bridge and 842 with it. So
   the benches that complete do so at the tolerance that an earlier
   attempt (``trtol=1``, above) found to run every case, and they pay its
   cost. A reltol of 1e-3 in place of 1e-4 did not end the stops either:
   the transfer bench at tt stopped in 8 of 10 runs and the supply bench in
   3 of 18 (``signoff sim`` with the option changed in a scratch copy of the
   configuration).

   The transfer, reverse and offset benches now hold the counter in d_cosim
   on SPIKE, as the product does, with FRAME held low and RESET_N released
   once the bias is up, so ngspice runs them at a trtol of 1 as well. No
   simulator option was changed. In ``signoff sim`` runs of commit 02945e4 on
   the extracted core none of them stopped: the transfer bench ran its ten
   runs at tt, ss_cold and ff_hot, the reverse bench its 190 us at every
   corner, and all 30 offset samples at tt, samples 9 and 16 included. The
   transfer bench read a linearity of 0.25, 2.45 and 0.43% (range L) and
   0.32, 1.09 and 0.31% (range H), a full-scale ratio of 7.96, 8.49 and 7.89
   and summing-node residues of 1.83, 0.57 and 3.19 mV (range L) and -2.12,
   -1.71 and -2.12 mV (range H) at tt, ss_cold and ff_hot. The linearity
   and ratio misses at ss_cold come from the measure window (note 4.13).
   Every residue but range L at ss_cold misses its 1.5 mV. The residues
   stay within 0.12 mV over the five currents of a range and did not move
   with a tenth of the maximum step (range L at 50% at tt), so they belong
   to the circuit (note 2.13). The reverse bench read a clamp of 541, 598
   and 462 mV and a recovery of 71.3, 68.0 and 72.8 us, and the offset
   samples a swing-error sigma of 3.21 mV (OTA 2.97 mV, comparator
   1.85 mV). The stops are not mended by this. The benches complete only
   at the tolerance that the counter brings, and the transfer bench took
   152,599 to 177,624 timepoints a corner against its 40,000 (note 4.10).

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

4.6 Timestep too small at a timer's threshold
   With TRIG held high the one-shot bench stopped at ss_cold and
   ff_cold_high, and short decks of the same bench stopped in about half of
   the runs at maximum steps of 5 to 13 ns. Each stop fell where a node of a
   few fF was driven through a switching threshold inside a regenerative
   loop. ngspice's truncation-error check holds every charge to at least its
   charge tolerance of 10 fC, so such a node is not seen by the step
   control, a whole regeneration falls inside one step, and Newton does not
   recover at any smaller step. The second timer cells, with MIM ramps and a
   pull-down on each readout, still stopped at 19.98 us when TRIG was pulsed
   every 1.4 us at a 27.8 ns maximum step (tt). With 15 fF on each readout
   that deck ran, but the same cells with 15 fF on every loop node stopped or
   fired a spurious pulse in two to five of fifteen runs at maximum steps of
   28 to 250 ns: a latch with two solutions inside a long step took the wrong
   one while a readout regenerated.

   The one-shot now holds no latch and no regenerative loop. Each timer's
   state is the voltage on its ramp, charged at the start and read by a
   plain inverter chain, and the sense node of every readout carries about
   15 fF. Three more causes of stops were found on the way. A NAND stack
   node left floating between two off devices stopped the run at the next
   TRIG edge after a long step, so every stack node has a keeper, driven by
   the gate's fast input because keepers on the slow readout signals drew
   140 to 175 fC of crowbar charge at ff_hot. The ramps charged at the start
   kicked the shared NB line by 4 to 5 mV through the units' gate overlap,
   and the runs that still stopped named a node of the bias cell and ran
   through when the one-shot's units took NB from an ideal source. The units
   now take NB through a 0.15/8 um device in triode onto a 60 um2 MOS
   capacitor, which leaves a kick of 1.2 mV on NB at ss_cold. TRIG pulsed
   every 1.4 us for 30 us then runs through at maximum steps of 28, 40, 60,
   100, 170 and 250 ns at tt, ss_cold and ff_hot, eighteen runs with twenty
   pulses each, at 9,900 to 11,400 timepoints a run. The oneshot bench runs
   at the three corners and at the five crossings on the schematic.

4.7 One-shot timing followed the maximum step
   The comparator bench with a 5 ns maximum step read a 52.9 ns pulse
   against 56.3 ns at 1 ns. It now runs at 2 ns, which matches 1 ns within
   0.03 ns.

4.8 Leakage read inflated by gmin
   ngspice places gmin across every junction, about 1 pA a volt, so the loop
   bench's leakage figure carries a few pA that no device draws. The bench
   states this beside the figure.

4.9 Transfer runs measured across the power-up spikes
   With the sensor started at VREF once the bias is up, a run of twelve
   spikes still held two spikes fired during power-up, so the last ten
   periods spanned the wait for the sensor and range L read 9.5% of
   linearity at tt. The first ramp after power-up can also take up to two
   periods. Each run now lasts fourteen periods after the sensor comes on.

4.10 Benches far over their timepoint budget
   A steady-state spike of the whole pixel now costs about 700 to 900
   transient timepoints, accepted and rejected, on the extracted core,
   against the 250 of the simulation budget. In the sign-off run the pixel
   bench took 247,000 timepoints at tt (budget 50,000), the supply bench
   303,000 (budget 120,000) and a completed transfer run 12,500 for 14
   spikes. The pixel bench took 22 minutes of one core at tt, about 5 ms a
   timepoint. The frame bench had not finished its 1.15 ms after 61 minutes
   of one core, about 650,000 timepoints, so it is now held to 60 minutes,
   which keeps CI near an hour on 8 cores, and its row stays pending. The
   README lists each bench's figure against its budget.

   In the sign-off run of commit 2495d1b the frame bench finished in
   40 minutes of one core with 674,563 timepoints and a count of 485, and
   the whole ``.ci/run`` took 44 minutes on 8 cores. The pixel bench took
   168,092, 155,776 and 179,452 timepoints at tt, ss_cold and ff_hot
   (budget 50,000) and the supply bench 226,047 to 239,641 (budget
   120,000). No bench was brought within its budget, and no run on 2 cores
   was made, so CI's 120-minute limit there is not shown to hold.

   Three attempts on the cost followed. First, a reltol of 1e-3 halved the
   power bench's timepoints at tt (3,167 against 6,886) and moved its
   period by 0.16% and its power by 0.1 uW, but brought more stops (note
   4.1), so it was not kept. Second, the timepoints of a steady-state spike
   were counted by their place in the period, on the pixel bench at tt
   without the counter: about 106 fall where RST and BOOST rise, 57 where
   BOOST falls, 100 where RST opens and ISO closes and 47 in the comparator's
   last 50 ns before the decision, 456 in all, of which 169 are steps under
   100 ps. The reset's logic edges, not the ramps, set the cost, and the
   counter's adc_bridge nearly doubles it (note 4.1). Third, the pixel bench
   now counts frames of 10 us in place of 20 us, with the same power-up,
   three frames in each range and the range change at 40 us. At tt it took
   96,240 timepoints against 168,092 and about 10 minutes of one core, with
   a miscount of 0. It is still about twice its budget, and the supply and
   frame benches remain far over theirs.

   In the sign-off run of commit 847d3cb the pixel bench took 101,367,
   92,225 and 106,070 timepoints at tt, ss_cold and ff_hot, and the frame
   bench, which now counts its frame from 20 us and reads it at 1025 us,
   635,952 at tt with a count of 484. The supply bench's runs last 26 us
   since its correction (2.8), so it took 374,734, 354,037 and 395,001
   timepoints, about 28 minutes of one core a corner. Summed over every
   ngspice run of that CI, from each run folder's file times, the benches
   took 160 minutes of one core, so a 2-core machine needs at least
   80 minutes, within CI's 120, though no such run was made. The whole
   ``.ci/run`` took 44 minutes on 8 cores, set by the frame bench.

   With the counter in the transfer, reverse and offset benches (note 4.1)
   a transfer run took 13,907 to 18,956 timepoints, against about 12,500
   for a run that completed without it, so the bench took 166,589, 152,599
   and 177,624 timepoints at tt, ss_cold and ff_hot, four times its budget
   of 40,000, and 12 to 15 minutes of one core a corner. The reverse bench
   took 33,469, 33,645 and 33,080 timepoints and about 3 minutes, and an
   offset sample 2,593 to 2,717, within its 3,000, and about 15 seconds.

4.11 Planted start-up fault without a value
   The start-up bench quit with an error where the core had not started, so
   the planted fault that returns the start-up hold capacitor to VDD gave
   no value at ss_cold, and ``signoff run`` could not see the row go from
   met to missed. A core that has not started by the end of the 60 us run
   now reads a start-up time of 60 us, the run length and a lower bound,
   which misses the 20 us limit (0.42 for the slow-ramp ratio).

4.12 Counter in d_cosim hung in a second transient
   With the counter in d_cosim on Icarus, a deck that runs a second
   transient, after ``reset`` or not, warned of "mismatched
   XSPICE/co-simulator input counts: 3/0" and then hung. libvvp can start
   one simulation in a process ("This VVP simulation has already run and
   can not be reused"), and its C++ unique symbols keep it loaded after
   d_cosim closes it. A copy of libvvp under another name aborted in
   ``codespace_init``, most likely because its exported functions bind to
   the first copy's. The transfer bench runs ten transients, so it loads a
   Verilator model of the same RTL (``build/rtl/counter_verilated.so``,
   built by ``make rtl``), which d_cosim builds afresh for each transient.
   ``tests/test_counter_verilated.py`` checks that it counts 4 and then 8
   spikes in one frame of each of two transients. The benches with one
   transient keep Icarus.

4.13 Transfer runs at ss_cold measured across the start
   With every run complete at ss_cold (note 4.1), range L read 2.45% of
   linearity and the full-scale ratio 8.49. At ss_cold the first spike
   comes about 1.6 us later than at tt (6.8 us against 5.2 us at 90% of full
   scale), and the period then rises for about six periods, from 0.71 to
   1.30 us at 90% in range L, as the sensor node settles. The runs at 70 and
   90% hold only eleven spikes, so the last ten periods span that settling.
   Read over the last four periods of the same runs, the linearity is 0.52
   and 0.34% (range L and H) and the ratio 7.89. A scratch copy of the
   ss_cold deck with runs of 24 periods in place of 14, read by the bench's
   own script, gave 0.54 and 0.34% and a ratio of 7.89, with the same
   residues, at 25,145 to 28,489 timepoints a run. A first try turned the
   sensor on at 20 us, once the sensor node had settled, in place of 3 us:
   that run stopped with "timestep too small" at 23.4 us in range H at
   560 nA, ss_cold, and was reverted. The bench now runs twenty periods at
   70 and 90% of full scale and fourteen elsewhere, so the last ten
   periods begin after the settling. In the sign-off run of commit 48ac5dd
   range L read 0.876% and range H 0.340% at ss_cold, with a ratio of
   7.900, so the three rows are met there. At tt they read 0.457 and
   0.322% with 7.898, and at ff_hot 0.411 and 0.306% with 7.896; range L
   at tt had read 0.25% over fourteen periods, so it too was read inside
   the settling before. The bench spent 196,960, 179,014 and 208,604
   timepoints at tt, ss_cold and ff_hot, against 166,589, 152,599 and
   177,624 over fourteen periods and a budget of 40,000 (note 4.10).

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
   core in its place the pixel bench ran at tt and ss_cold in a separate
   configuration and counted every spike. In the sign-off run it ran at tt
   and ff_hot and stopped at ss_cold (note 4.1).

5.2 Extracted delay of 44 ns from a one-row core
   The first drawing put every device in one row, NMOS then PMOS, with all
   nets on one channel above. The extraction put 35 to 55 fF on the
   comparator's internal nets and the one-shot's ramps (2 fF estimated), and
   the comparator bench on the extracted core read 44 ns of delay and a
   225 ns pulse at tt. The script now draws NMOS under the channel and PMOS
   mirrored over it, each block over its own channel height, straps each
   device's drains and sources so that it sends one riser a terminal, stands
   each PMOS over the NMOS it shares nets with, and lands tracks low or high
   as their nets come from below or above. The comparator's nets then carry
   8 to 18 fF and the delay at tt fell to 14.3 ns (section 5.1).

5.3 One-shot timing stretched on the extracted core
   On the extracted core the previous one-shot gave pulses of 255, 361 and
   470 ns at ff_hot, tt and ss_cold against 126 to 254 ns on its schematic,
   ISO to RST of 44 to 77 ns against 10 to 18 ns, and a re-fire figure of
   1.05 to 3.4 us. Its ramps and readouts carried 10 to 40 fF of wiring on
   10 to 27 fF of MIM. The script moved each PMOS to the median place of
   all its nets in the NMOS tier and never back, so the one-shot's PMOS
   piled up at the right end of the block and its tracks ran about 100 um.
   The one-shot is now placed by function, each timer's units, capacitor
   and reader side by side, and each PMOS stands over the NMOS that shares
   its gate and drain. Its nets carry 3 to 25 fF (fire 41 fF, the filtered
   bias line 48 fF) and the ramps 11 to 13 fF on 30 to 43 fF of MIM. The
   short delays are gate delays on 13 and 26 fF MOS loads. The extracted
   core gives pulses of 142, 197 and 271 ns, ISO to RST of 8.1 to 10.5 ns,
   RST fall to ISO fall of 8.2 to 13.3 ns and ISO open for 158 to 295 ns.
   The schematic's pulse is about a quarter shorter than the extracted one,
   as the ramp's wiring adds about a fifth to its capacitance. The comparator
   bench's re-fire figure had been the gap from the second pulse to the
   first ramp's pulse. It now reads the first two pulses, and prints none
   where pulse and hold-off exceed the step's 0.5 us (ss_cold, extracted).

6 Model
=======

6.1 Spike runs of the model bench at a truncation-error tolerance of 1
   The model bench's four runs of the whole pixel hold the counter in
   d_cosim behind an adc_bridge, as the pixel bench does, so ngspice runs
   them at the truncation-error tolerance of 1 that it takes in any circuit
   with an XSPICE device (note 4.1). They were not run without the counter,
   where the kit's PSP103 devices stop with "timestep too small" in the
   transfer bench's runs of the same kind. A steady-state spike then costs
   about 1,300 transient timepoints, accepted and rejected, at tt.

6.2 Comparator's trip point counted twice
   The first form of the model added the comparator's trip point under the
   ramp to the packet and its delay from the VTH crossing to the dead time.
   On a ramp the two are one quantity, the trip point being the slope times
   the delay (6.49 mV and 16.25 ns at 0.4 V/us at tt), so the comparator
   was counted twice. The model now takes the trip point at each measured
   slope, linear in the slope between them, and adds it once as the delay
   trip/S.

6.3 Range L settles over four periods after power-up
   From power-up OUT sits at its low rail, and the OTA leaves it only when
   the sensor current has pulled the summing node about 35 mV below VREF
   (tt, 90% of full scale: from 342 to 307 mV). The first range-L periods
   at 90% of full scale then read 0.892, 1.071, 1.151, 1.173 and 1.176 us
   (a scratch deck of the spike run at tt), where range H and the 10% runs
   settle after the first period. The bench measures two periods from the
   fourth spike in range L at 90% and from the second spike elsewhere.

6.4 Level after a reset
   The model takes the packet as Cint times the swing from the level that
   OUT settles to after a reset with no sensor current up to VTH. The first
   form of the reset run started OUT from an initial condition 100 mV below
   VTH and fired the comparator with a dip of VTH. Its reading rose with
   the start level: at tt it read 351.2 mV from 0.644 V and 358.0 mV from
   0.734 V in range L, and 352.3 and 353.1 mV from 0.626 and 0.716 V in
   range H, the same 1.7 fC in both ranges. From the level that the pixel
   reaches at the trip the model would have read the range-L period about
   2.5% short at tt. At ss_cold the operating point of the pixel with no
   sensor current converged only through ngspice's transient fallback, with
   VTH started 0.2 V high, with node sets and with a DC loop through 1 Mohm
   or 1 Gohm in place of the initial conditions, and it left the one-shot
   firing in range L and silent in range H.

   The run now powers the pixel up from VDD = 0 as the spike runs do, with
   the sensor node at VREF, turns on half the range's full-scale current
   and cuts it at the comparator's second decision, so the reset starts
   from OUT crossing VTH on a ramp and no operating point from nothing is
   needed. In a train the summing node runs below its balance by the OTA's
   lag behind the ramp (9.3 mV at 90% of full scale in range L at tt,
   against 10.1 mV from S Cc/gm1), and the sensor node sits a further
   0.2 mV lower across the isolation switch. Once the current is cut, the
   sensor's 5 pF returns to the balance through Cint and lifts OUT by about
   0.2 V, so OUT's settled level tells more about the sensor node than
   about the reset. The bench reads instead the charge that the reset
   returns to the sensor's capacitance, Cn and Cint together, which is
   fixed once the current is off. In a scratch deck of the run (tt, range L
   at 90%) it held within 0.02% from 0.2 to 3 us after ISO closed, and
   that charge over the current, plus CMP to ISO, gave 1173.3 ns, the
   period of a 40 us spike train at the same current once settled. The
   bench takes the comparator's trip at the run's slope and the summing
   node's lag, (Cint + Cn) S Cc/gm1, out of the charge, since the model adds
   both at each current. When RST opens OUT is within 0.11 mV of the
   summing node, so Cint is discharged to 0.03% of its swing. The level
   after the reset is now 348.5 mV in range L and 349.9 mV in range H
   (model bench, tt, schematic OTA and extracted core), and the four spike
   runs agree within 0.4% at tt and 0.8% at ff_hot (note 6.10 for
   ss_cold). The dependence of the first form on its start
   level was not traced to a node. That form gave OUT and the sensor node
   as initial conditions with the summing node at its balance and no lag,
   which the pixel never has at a reset.

6.5 Comparator noise at its trip point
   The operating point of the core with INP at the trip point of the slow
   ramp converged only through ngspice's transient fallback. 0.5 mV below
   it converges by source stepping, with a first-stage gain of 12.6 at tt
   against 13.6 at the trip point, so the noise run holds INP there.

6.6 Silent zero spectrum
   A noise run whose output named no node printed a spectrum of zeros and
   no error. The bench fails on a spectrum that is zero, on a comparator
   gain under 1, and on a missing or garbled value of any run.

6.7 Model bench over its timepoint budget (open)
   The model bench took 34,012 transient timepoints at tt against about
   30,000: 2,937 in the comparator runs, 4,001 in the reset runs and
   7,032, 8,626, 5,613 and 5,803 in the spike runs at 10 and 90% of full
   scale in ranges L and H. The spike runs stop 1.5 model periods after
   the last spike they measure, and range L at 90% needs six spikes
   (note 6.3). Apart from range L at 90%, the second period already holds
   within 0.05% of the later ones (tt: 10116.9 against 10116.5 ns in range
   L and 1158.7 against 1157.9 ns in range H), so those runs now measure
   one period instead of two. The reset run of note 6.4 holds the counter
   in d_cosim, which raised its timepoints from 3,740 to 7,005 at tt. The
   bench took 33,223 timepoints at tt, 33,719 at ss_cold and 33,843 at
   ff_hot, so it is still over its budget (open).

   With the sensor current on at 20 us (note 6.10) the wait costs about
   1,000 accepted timepoints in each 90% run and 600 in each 10% run,
   since tmax is a fortieth of the period. Range L at 90% measures one
   period from the fourth spike and the 10% runs their first, which
   leaves out one spike in each 10% run. The bench took
   30,914 timepoints at tt, 31,039 at ss_cold and 32,288 at ff_hot. Of
   these the spike runs took 20,563, 21,070 and 21,812 and the reset runs
   7,414, 7,584 and 6,865, so it is still over its budget.

6.8 Fold-sink gate settles over tens of microseconds
   The OTA's fold-sink gate, a diode on two 45 um long devices, rises from
   0.430 V at 5 us to 0.504 V at 25 us after power-up (tt, range L at 90%
   of full scale, 40 us scratch deck), with a time constant of about
   2.7 us, and the fold-cascode gate follows it. The period over the same
   run peaks at 1178.9 ns at 8.3 us and settles to 1173.3 ns. The spike
   runs measure range L at 90% from 8.3 us, where the period is about
   0.1% long. The spike runs and the reset run both start from power-up,
   so both see the node on its way. At ss_cold with no sensor current the
   gate stands at 288 mV at 3 us and 484.1 mV at 24 us, with about the
   same time constant, and OUT leaves its low rail only near 7 us, once
   the gate is above 430 mV (scratch deck of the spike run, range L). In a
   train it settles at 484.65 mV. The spike and reset runs now turn the
   sensor current on at 20 us, where the gate is within 1 mV of that
   level at ss_cold (note 6.10).

6.9 Narrow OTA input pair no longer caught
   The planted fault draws the OTA's input pair 0.8 um wide instead of
   8 um. With the reset run of note 6.4 the model follows it, and at tt it
   read 1.30% (range L at 90%) against the 2% limit, with 0.378 LSB rms of
   noise against 0.5 (model bench on a patched copy, tt). The fault is not
   caught at tt and was not run at the other corners. A compensation
   capacitor drawn 28 um on a side instead of 14 um raises Cc/gm1 from 28
   to 112 ns at tt and leaves OUT near 0.50 V in range L when RST opens.
   It read 11.96% at tt and 20.24% at ff_hot (model bench on a patched
   copy), and is planted as ota_cc_oversized.

6.10 Spike runs at 90% of full scale not settled at ss_cold
   At ss_cold the spike runs at 90% of full scale were still lengthening
   where the bench measured them. Range L read 712.0, 845.1, 1007.6,
   1159.7 and 1248.3 ns and range H 720.2 and 1238.3 ns (model bench,
   ss_cold, schematic OTA and extracted core), against 1297.4 and
   1278.0 ns from the model, so the row read 7.75% with the model long.
   The 10% runs settled after the first period and agreed within 0.7%.

   The sensor current came on at 3 us, when the OTA's fold-sink gate was
   still about 200 mV below its level (note 6.8). The summing node then
   sat 17.7 mV below its level in a train at the second spike (321.8
   against 339.4 mV) and climbed back as the gate rose, so the sensor's
   5 pF returned charge that shortened the packets. A 45 us scratch deck
   of the run (ss_cold, range L at 90%) read 1282.6, 1292.8 and
   1295.2 ns for the sixth to eighth periods and settled at 1294.73 ns
   from the twelfth.

   The spike and reset runs now turn the sensor current on at 20 us. The
   first periods of range L at 90% are then long, 1395.1, 1311.9 and
   1297.1 ns, because the sensor node starts the train at the summing
   node's level on a ramp and ends each period of the train about 2 mV
   lower. The fourth reads 1294.88 ns, within 0.01% of the ninth to
   thirteenth (1294.72 to 1294.75 ns, 40 us scratch deck, ss_cold, 19,421
   timepoints), so the bench measures it. Range H at 90% reads 1276.8,
   1274.7 and then 1275.0 to 1275.1 ns, and its second period is
   measured. The first period of each 10% run holds within 0.003% of the
   later ones at all three corners, so it is measured alone.

7 Logic
=======

7.1 Every frame of the logic bench failed on a known count
   The first run of the logic bench (Icarus 13, design parameters) failed
   all 97 frames although count and OVF matched the model. Inside an
   automatic task Icarus reads ``$isunknown`` of a known vector as 1. The
   bench and the reset test count unknown bits with ``$countbits`` instead,
   which gives 0 and 1 correctly in the same place.

7.2 Records skipped without a failing exit
   A ``case`` on the record's name (a string) made vvp print a width
   mismatch error for every drive record, skip the drive and still exit
   with 0, so the counter saw no reset and reported unknown counts. The
   bench now compares the name in an ``if`` chain, and the command fails
   whenever vvp writes to its error stream.

7.3 Spike due on a case's last edge lost
   ``spike_times`` floors (stop - first) / period, so a spike due exactly on
   the stop time could round below it and be dropped. The stimulus tests
   with ideal parameters lost the 500th and 1000th spike of a 2 us train.
   Each train now runs half a picosecond past its last edge and is cut on
   the picosecond grid.

7.4 Spike on a frame edge in a full frame
   A rate of 1023.5 spikes a frame put spike 2047 exactly on a frame edge
   with both frames at full scale, where a spike moved by the Gray capture
   would be hidden by saturation. The overflow boundary cases now use 1023.4
   and 1022.6 spikes a frame, and the stimulus generator refuses a spike on
   the edge of a frame that could reach full scale.

8 Flow
======

8.1 Gray registers renamed by synthesis
   The first constraints took the Gray crossing's registers by name
   (spike_gray and captured_gray, sixteen of each) and stopped the flow when
   the count differed. Synthesis named only thirteen of the spike-domain
   registers after spike_gray. Three kept generated names (_645_ to _647_),
   and one of them drives the net spike_binary[15], because the top Gray
   bit equals the top bit of the decoded count. The flow stopped at
   1_synth. The constraints now take each domain's registers by their clock
   and check for 16 under SPIKE and 43 under FRAME. The only path from the
   spike domain into the frame domain ends on the Gray capture, so the
   bound covers the same paths.
