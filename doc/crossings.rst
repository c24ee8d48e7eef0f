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
alone. The figures come from one run at commit 1618224.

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
     - 13.5
     - 10.6
     - 11.2
     - 11.1
     - 12.0
   * - trip on a slow / fast ramp (mV)
     - 0.29 / 6.94
     - 0.50 / 5.99
     - -0.32 / 5.52
     - 0.62 / 6.49
     - 0.06 / 6.20
   * - core supply at rest / boosted (uA)
     - 0.31 / 4.91
     - 0.24 / 3.55
     - 0.48 / 5.44
     - 0.30 / 4.02
     - 0.45 / 4.89
   * - RST pulse, extracted core (ns)
     - 388
     - 453
     - 260
     - 410
     - 379
   * - one-shot bench, schematic
     - stopped at 6.92 us
     - pulse 185 ns, boost 60 ns, re-fire 390 ns
     - stopped at 6.52 us
     - stopped at 6.88 us
     - pulse 167 ns, boost 67 ns, re-fire 349 ns

3 Findings
==========

The bias, the OTA's loops and the comparator hold at every crossing. The
reset residue misses 1.5 mV in range H at ff_cold_high and ff_wcs, where OUT
has not reached VREF when BOOST falls (Design Failure Notes 2.13), and in
range L at ff_wcs (1.83 mV). The one-shot bench stops with "timestep too
small" at three crossings (Design Failure Notes 4.6), and on the extracted
core the one-shot's pulse runs 260 to 453 ns against at most about 270 ns.
These cases stay on the pending list under the rows they touch.
