Crossings of the ranges
=======================

The locked corners pair slow with cold and fast with hot. Before the corners count as closed, each block's
shortest bench was run once at the crossings that the ranges allow, with ``make crossings``, which runs the
benches of ``crossings/crossings.toml`` on the schematic. The limits there are the specification's. The
figures below come from one ``make crossings`` run after the pair and load mirror were resized for the
offset budget (pair 4 x 8/1 um, load mirror 2 x 3/9 um a side), on the schematic netlists with the
estimated wire loads of the undrawn core.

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
     - Pin leakage (nA)
   * - ss_hot_low
     - ss, 1.08 V, 70 C, wcs
     - 0.22
     - 0.26
     - 0.68
     - 0.69
     - 70.8
     - 28.0
     - 1.4
     - 0.25
   * - ff_hot_low
     - ff, 1.08 V, 70 C, bcs
     - 0.38
     - 0.26
     - 0.54
     - 0.60
     - 65.1
     - 27.8
     - 27.8
     - 2.93
   * - ff_cold_high
     - ff, 1.32 V, 0 C, bcs
     - 0.17
     - 0.29
     - 0.45
     - 0.51
     - 68.7
     - 49.2
     - 3.9
     - 0.48
   * - sf_hot_low
     - sf, 1.08 V, 70 C, typ
     - 0.11
     - 0.22
     - 0.62
     - 0.59
     - 68.3
     - 26.8
     - 8.6
     - 1.12
   * - fs_cold_low
     - fs, 1.08 V, 0 C, typ
     - 0.07
     - 0.31
     - 0.55
     - 0.53
     - 70.8
     - 19.5
     - 0.5
     - 0.14
   * - ss_passives_fast
     - ss, 1.08 V, 0 C, bcs
     - 0.36
     - 0.27
     - 0.53
     - 0.73
     - 65.4
     - 19.5
     - 0.1
     - 0.01
   * - ff_passives_slow
     - ff, 1.32 V, 70 C, wcs
     - 0.39
     - 0.28
     - 0.59
     - 0.58
     - 73.2
     - 48.4
     - 33.6
     - 3.38

Every row holds at every crossing. The pin leakage peaks at 3.38 nA at ff_passives_slow, against 5 nA.
``ctrl`` was still the hand-written decode in that run. The routed ``ctrl`` that replaced it adds
about 20 nA of power-down current at ff_hot (input path note), well inside the 200 nA row.

After the pad cell was resized (two kit ESD diodes each way, 100 um hv primaries, 2 kOhm rppd, stacked
secondaries), the leak bench was run once more at ff_passives_slow (``signoff sim crossings/crossings.toml
leak --corner ff_passives_slow``, schematic): 1.93 nA worst, at a selected pin at 0 V (powered down
1.53 nA, unselected 1.12 and 1.75 nA). The other benches of the table were not rerun with the new cell.

We chose sf at 1.08 V and 70 C because slow NMOS, fast PMOS, low supply and heat leave the least headroom
for the pair at 0.15 V in. There the pair keeps 0.22 V of Vsd, about 8 Ut, and the function error is
0.11 mV against the 2 mV row. We ran fs at 1.08 V and 0 C because the slow PMOS pair needs the most Vsg
there, which leaves the tail least room at 0.40 V in. The crossings are not part of CI. Settle down stays
within 0.09 us of settle up at every crossing and is left out of the table.

Offset at the locked extremes
-----------------------------

The offset row is judged at tt in CI. With the same sizing, the offset bench was run once at each
extreme with 30 samples on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Sigma (mV)
     - Range (mV)
   * - tt
     - ``signoff sim signoff/lucamux.toml offset --corner tt --samples 30``
     - 0.820
     - -1.49 to 2.04
   * - ss_cold
     - ``signoff sim signoff/lucamux.toml offset --corner ss_cold --samples 30``
     - 0.823
     - -1.22 to 2.31
   * - ff_hot
     - ``signoff sim signoff/lucamux.toml offset --corner ff_hot --samples 30``
     - 0.815
     - -1.83 to 1.71

The sigma moves by less than 1% over the corners, because both the pair and the load mirror shares are
set by threshold mismatch. The extracted core is judged at tt by ``signoff/buffer_core.toml``.

Electrode-bias channel
----------------------

The channel's shortest testbench, ``bias_gain`` (20 us), was run once at every crossing with
``signoff sim crossings/crossings.toml bias_gain`` after the channel was built, with the extracted core
and the channel's leaves as schematics. The crossing corners carry vdd_bias crossed against vdd: its
bottom (1.62 V) beside vdd at 1.32 V or at cold, its top (1.98 V) beside vdd at 1.08 V. The top input is
the lower of 1.8 V and vdd_bias. The gain row held at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, vdd, vdd_bias, temperature, passives
     - Gain deviation from 2/9 (%)
     - Line current at the top input (uA)
   * - ss_hot_low
     - ss, 1.08 V, 1.62 V, 70 C, wcs
     - +0.26
     - 1.29
   * - ff_hot_low
     - ff, 1.08 V, 1.98 V, 70 C, bcs
     - -0.17
     - 1.74
   * - ff_cold_high
     - ff, 1.32 V, 1.62 V, 0 C, bcs
     - -0.23
     - 1.59
   * - sf_hot_low
     - sf, 1.08 V, 1.98 V, 70 C, typical
     - -0.06
     - 1.57
   * - fs_cold_low
     - fs, 1.08 V, 1.62 V, 0 C, typical
     - -0.18
     - 1.43
   * - ss_passives_fast
     - ss, 1.08 V, 1.62 V, 0 C, bcs
     - -0.01
     - 1.59
   * - ff_passives_slow
     - ff, 1.32 V, 1.98 V, 70 C, wcs
     - -0.20
     - 1.43

The other crossing testbenches were not rerun with the channel in place.
