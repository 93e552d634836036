Crossings of the ranges
=======================

The locked corners pair slow with cold and fast with hot. Before the corners count as closed, each block's
shortest bench was run once at the crossings that the ranges allow, with ``make crossings``, which runs the
benches of ``crossings/crossings.toml`` on the schematic. The limits there are the specification's. The
figures below come from that run, on the schematic netlists of the first cut.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Function error (mV)
     - Pair Vsd at 0.15 V in (V)
     - Settle up (us)
     - Wake (us)
     - Phase margin (deg)
     - Gain margin (dB)
     - Power-down (nA)
   * - ss_hot_low
     - ss, 1.08 V, 70 C, wcs
     - 0.19
     - 0.33
     - 0.68
     - 0.67
     - 76.9
     - 17.6
     - 1.2
   * - ff_hot_low
     - ff, 1.08 V, 70 C, bcs
     - 0.29
     - 0.32
     - 0.49
     - 0.44
     - 71.9
     - 25.6
     - 27.5
   * - ff_cold_high
     - ff, 1.32 V, 0 C, bcs
     - 0.19
     - 0.35
     - 0.38
     - 0.38
     - 75.9
     - 29.1
     - 3.7
   * - sf_hot_low
     - sf, 1.08 V, 70 C, typ
     - 0.13
     - 0.29
     - 0.53
     - 0.51
     - 74.7
     - 24.7
     - 8.5
   * - fs_cold_low
     - fs, 1.08 V, 0 C, typ
     - 0.13
     - 0.37
     - 0.54
     - 0.52
     - 77.5
     - 17.7
     - 0.5
   * - ss_passives_fast
     - ss, 1.08 V, 0 C, bcs
     - 0.20
     - 0.33
     - 0.42
     - 0.49
     - 72.6
     - 14.9
     - 0.1
   * - ff_passives_slow
     - ff, 1.32 V, 70 C, wcs
     - 0.29
     - 0.35
     - 0.61
     - 0.61
     - 79.5
     - 30.8
     - 33.1

Every row holds at every crossing. The pin leakage peaks at 3.27 nA at ff_passives_slow, the same as at
ff_hot.

We chose sf at 1.08 V and 70 C because slow NMOS, fast PMOS, low supply and heat leave the least headroom
for the pair at 0.15 V in. There the pair keeps 0.29 V of Vsd, about 10 Ut, and the function error is
0.13 mV against the 2 mV row. We ran fs at 1.08 V and 0 C
because the slow PMOS pair needs the most Vsg there, which leaves the tail least room at 0.40 V in. The crossings are not part of CI, and settle down, which stays within
0.09 us of settle up at every crossing, is left out of the table.
