.. ============================================================================
.. crossings.rst                         block benches at the corner crossings
.. ============================================================================

=======================
Corner Crossings
=======================

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow, by ``make crossings``. The configuration
``crossings/crossings.toml`` holds the corners below. The bias, the OTA and
the bank are schematics with estimated wire loads. The comparator bench runs
on the extracted core, and the one-shot bench on the one-shot's schematic
alone. The start-up, loop and reset figures come from one run at commit
1618224, and the comparator and one-shot figures from one run at commit
a1d6cc1, after the one-shot was rebuilt without a latch; the start-up, loop
and reset benches hold no part of the one-shot.

1 Corners
=========

The crossings are listed in this table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDD (V)
     - Temperature (C)
     - res, cap, hbt
   * - ss_hot_low
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_cold_high
     - ff
     - 1.32
     - -20
     - bcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_bcs
     - ss
     - 1.08
     - -20
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs

2 Results
=========

The results are listed below, failures too. The comparator's pulse is the
one-shot's RST pulse as the comparator bench reads it on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_low
     - ff_cold_high
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - start-up time (us)
     - 2.75
     - 1.92
     - 2.06
     - 2.30
     - 2.32
   * - start-up slow-ramp ratio
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - OTA DC gain (dB)
     - 102.6
     - 110.7
     - 95.0
     - 107.4
     - 99.3
   * - phase margin, range L / H (deg)
     - 91.2 / 88.5
     - 89.4 / 82.1
     - 90.3 / 84.7
     - 91.9 / 89.8
     - 89.7 / 83.9
   * - phase margin in reset, worst case (deg)
     - 68.4
     - 63.6
     - 62.9
     - 60.2
     - 72.6
   * - reset residue, range L / H (mV)
     - -0.05 / -0.69
     - -0.53 / -12.07
     - 0.25 / -0.75
     - -0.08 / -0.83
     - 1.83 / -5.74
   * - comparator delay, extracted (ns)
     - 13.8
     - 10.8
     - 11.4
     - 11.3
     - 12.0
   * - trip on a slow / fast ramp (mV)
     - 0.30 / 7.04
     - 0.51 / 6.00
     - -0.31 / 5.60
     - 0.62 / 6.55
     - 0.07 / 6.20
   * - core supply at rest / boosted (uA)
     - 0.31 / 4.91
     - 0.25 / 3.62
     - 0.47 / 5.47
     - 0.30 / 4.02
     - 0.47 / 5.05
   * - RST pulse, extracted core (ns)
     - 207
     - 186
     - 136
     - 203
     - 188
   * - one-shot bench, schematic: pulse / boost / re-fire (ns)
     - 154 / 62 / 299
     - 141 / 55 / 273
     - 100 / 40 / 199
     - 146 / 60 / 285
     - 146 / 57 / 283

3 Findings
==========

The bias, the OTA's loops and the comparator hold at every crossing, and
the comparator's delay on the extracted core is at most 13.8 ns (ss_hot_low)
against 15 ns. The reset residue misses 1.5 mV in range H at ff_cold_high
and ff_wcs, where OUT has not reached VREF when BOOST falls (Design Failure
Notes 2.13), and in range L at ff_wcs (1.83 mV); these figures are from the
reset bench, which drives the CTIA from sources, and stay on the pending list
under the residue rows. The one-shot without a latch completes its bench at
every crossing, where the earlier one stopped at three (Design Failure Notes
4.6), and its pulse on the extracted core runs 136 to 207 ns.
