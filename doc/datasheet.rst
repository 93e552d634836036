lucamux: four-channel analog input path
========================================

lucamux connects one of four electrode pins of a biopotential sensor chip to the chip's ADC. Each pin
enters through a two-stage ESD cell, a T-switch multiplexer selects one channel, and a Miller-compensated
two-stage buffer drives the 2 pF sampling capacitor of the ADC. It is built in IHP SG13G2 from lv devices
on a 1.08 to 1.32 V supply, for 0 to 70 C, with an input range of 0.15 to 0.40 V from sources of
10 kOhm.

The chip is powered down most of its life, so the power-down is stress-symmetric. In power-down every
matched pair of the buffer sees equal terminal voltages whatever the pins do, so that NBTI and HCI stress
cannot build mismatch, and the untrimmed offset does not drift while the block sleeps.

Block diagram
-------------

::

    in0 ─[esd_in]─┐
    in1 ─[esd_in]─┤   mux4: 4 x tsw          buffer
    in2 ─[esd_in]─┼──────────── inp ──► buffer_core ──► buffer_out ──┬──► out ── 2 pF (ADC)
    in3 ─[esd_in]─┘              ▲   pair, mirrors,  CS, Cc, Rz,    │
                                 │   PD switches     PD switches    │
    ebias ─[esd_hv]─ pad_b ─[ediv]─ t_in ─[tsw]     fb ◄── series switch ◄──┘
                               ▲ g4, g4_b
    sel2 ─┐             on4 ───┤
    sel1 ─┼─[ctrl]──── on_b4 ─[lshv]  (vdd to vdd_bias, vdd detector)
    sel0 ─┤             on0..3, on_b0..3 to mux4, pd and pd_b to the buffer and bias
    en ───┘
    ibias ──[bias]── iref ──► PMOS mirror of buffer_core

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - ``esd_in``
     - two kit ESD diodes to each rail as the pulse path, hv gate-grounded NMOS and gate-tied PMOS
       primaries, a 2 kOhm rppd resistor, lv secondaries stacked two high
   * - ``esd_hv``
     - pad cell of ``ebias`` on vdd_bias and vss: two kit ESD diodes to each rail, hv primaries, a 2 kOhm
       rppd resistor and hv secondaries
   * - ``ediv``
     - 2/9 divider of nine equal rppd units (1.13 MOhm at tt), an hv foot switch under the lower arm, an
       hv ``tap_sw`` from ``tap`` to ``t_in`` and an hv tie of ``t_in`` to vss while the channel is off
   * - ``lshv``
     - level shifter from vdd to vdd_bias with outputs ``g4`` and ``g4_b``, and a detector of vdd on
       vdd_bias that holds ``g4`` low while vdd is down
   * - ``tsw``
     - T-switch: two series NMOS with small PMOS, and an NMOS shunt from the middle node to ``out``; four
       in ``mux4`` and a fifth from ``t_in``
   * - ``bias``
     - series switch and a 4:5 NMOS mirror in common centroid, which sinks 2.5 uA from the buffer for the
       2 uA of the bench reference ``ibias`` (drawn)
   * - ``buffer_core``
     - PMOS-input pair in common centroid, NMOS load mirror, PMOS mirror, power-down switches (drawn)
   * - ``buffer_out``
     - NMOS common-source stage, Miller capacitor with its rppd zero resistor, feedback series switch,
       output pull-down (drawn)
   * - ``ctrl``
     - decode of en, sel2, sel1 and sel0 into the switch drives, in SystemVerilog, through the stock
       OpenROAD flow; its SPICE view is generated from the routed netlist (19 kit cells)

The leaf schematics are in ``doc/plots/`` as pictures (``schematic_*.png``), and the layouts of the drawn
leaves are ``doc/buffer_core_layout.png``, ``doc/buffer_out_layout.png`` and ``doc/bias_layout.png``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - in0 to in3
     - analog in
     - channel pins, 0.15 to 0.40 V, driven through 10 kOhm
   * - ebias
     - analog in
     - electrode-bias line, 0 V to vdd_bias, read from 0.675 to 1.8 V through 10 kOhm
   * - out
     - analog out
     - buffer output, loaded by the ADC's 2 pF
   * - ibias
     - current in
     - reference, 2 uA into the pin while active; stopped in power-down
   * - en
     - digital in
     - 1 active, 0 power-down
   * - sel2, sel1, sel0
     - digital in
     - selected channel: 0xx the binary channel 0 to 3, 1xx the electrode-bias channel
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vdd_bias
     - supply
     - 1.62 to 1.98 V, the electrode-bias domain, may be up while vdd is off

Modes
-----

Active (en = 1)
   The channel that sel1 and sel0 select is connected to ``inp``. The buffer runs in unity gain, with its
   feedback from ``out`` through the closed series switch to ``fb``. The unselected channels' middle
   nodes are shunted to ``out``, so their inner switches see almost no voltage and leak almost nothing.
   The supply current is 15.1 uA at tt including the 2 uA reference.

Power-down (en = 0)
   Every channel switch opens. Switches pull both input-pair gates (``inp`` and ``fb``) and the PMOS
   mirror gate ``pg`` to vdd, and the pair's common source ``cs``, both load-mirror drains (``o1``,
   ``d2``), ``iref`` and ``out`` to vss. The feedback series switch opens, so ``out`` and the ADC
   capacitor are not driven to the supply. The bias mirror's gate is pulled to vss. Every matched pair
   then has equal voltages at gate, drain, source and bulk for any state of the pins. The supply current
   is a leakage current, 52 nA at ff_hot, most of it in ``ctrl``.

A sel change while active is not make-before-break. Into the electrode-bias channel (000 to 100 and 011
to 101), the old channel's switch opens and the new T-switch closes together, but the divider's tap switch
closes only when the level shifter's slow hv PMOS pull-up has raised ``g4``, 4.1 to 6.1 ns after the old
drive fell, and for that time ``inp`` is driven by no channel. From channel 0 to channel 1 the old switch
opens 0.08 to 0.20 ns before the new one closes, since channel 1's decode of sel0 has one more inverter.
The changes from 001 to 000 and from 100 to 011 make first, by 0.01 to 0.14 ns. These figures come from
one run on the schematic at ss_cold, tt and ff_hot (``ctrl`` from its routed netlist, sel stepped through
kit buffers, a switch taken as made or broken where its drive crosses half its own supply), from a deck
that the project does not keep. No row asks for make-before-break, and every settling row holds.

The charge that flows into the newly selected pin is printed by the settle testbench (0.024 to 0.029 pC).
After a switch away from a pin at vdd, ``inp`` falls from vdd to the new input, and 0.12 to 0.15 pC
leaves the newly selected pin (``settle_rail``). At wake-up the selected pin gives up to 0.136 pC as
``inp`` falls from vdd, and the supply sees 0.33 to 0.89 mA for well under a microsecond; at entry to
power-down the peak is 0.29 to 0.75 mA and under 0.002 pC moves (settle, settle_rail, wake and powerdown
testbenches in the clean-clone CI run, every corner, ``buffer_core``, ``buffer_out`` and ``bias``
extracted).

Electrical characteristics
--------------------------

Conditions: vdd 1.08 to 1.32 V, 0 to 70 C, each pin driven through 10 kOhm, ``out`` loaded with 2 pF,
2 uA into ``ibias`` while active. The wake-up figures hold with the reference stepped to 2 uA in 1 ns at
the en edge, into a pin with no added capacitance, as the wake testbench drives it. Capacitance on
``ibias`` that starts below the bias mirror's gate voltage adds the time that the reference takes to
charge it there: on the schematic at ss_cold, 1 pF on ``ibias`` from 0 V took the wake-up from 0.70 to
0.90 us (the wake testbench with that capacitor added, in a run that the project does not keep). Min, typ
and max are over the corners of each row: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, slow passives) and
ff_hot (1.32 V, 70 C, fast passives). A row that the specification states at one corner has one value.
Every row of the models configuration simulates ``buffer_core``, ``buffer_out`` and ``bias`` extracted,
with ``esd_in``, ``esd_hv``, ``ediv``, ``lshv`` and ``tsw`` as schematics with estimated wire loads.
signoff's own table words every row of a models configuration as "on the schematic", although those three
leaves are extracted there. The offset rows are the sigma of 30 fixed-seed mismatch samples. The table is
generated from the last ``make check`` run.

.. include:: datasheet_rows.rst

The offset of the extracted core is judged twice: in ``signoff/buffer_core.toml``, which lists the drawn
core alone and takes ``bias`` and ``buffer_out`` as schematics from its testbench, and in the models
configuration with all three extracted. ``signoff/buffer_out.toml`` and ``signoff/bias.toml`` each hold one
row on their block alone, the loop's phase margin with the core and bias as schematics, and the bias
mirror's error against its 4:5 ratio. On the schematic, before drawing, the same sizing gave 0.820, 0.823 and 0.815 mV at tt,
ss_cold and ff_hot (``doc/crossings.rst``).

Beyond the specification
------------------------

These figures are not locked. They come from ``benches/datasheet.toml`` outside CI (``make
datasheet-figures``, one run a corner, ``signoff sim benches/datasheet.toml BENCH --corner C``), last run
with ``buffer_core``, ``buffer_out`` and ``bias`` extracted and the electrode-bias channel in place.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
     - Unit
     - Run
   * - Input-referred noise, 0.5 to 150 Hz
     - 13.8
     - 14.1
     - 14.7
     - uV rms
     - noise
   * - Input-referred spot noise at 10 Hz
     - 1.84
     - 1.88
     - 1.95
     - uV/rtHz
     - noise
   * - Input-referred spot noise at 1 kHz
     - 188
     - 192
     - 200
     - nV/rtHz
     - noise
   * - Output noise, 1 Hz to 100 MHz
     - 114
     - 121
     - 133
     - uV rms
     - noise
   * - Off-isolation, unselected channel to ``out``, 1 kHz
     - 255
     - 228
     - 186
     - dB
     - isolation
   * - Off-isolation, unselected channel to ``out``, 1 MHz
     - 191
     - 195
     - 157
     - dB
     - isolation

The noise comes from ngspice's ``.noise`` at the operating point, with channel 0 selected at 0.275 V and
the 10 kOhm sources made silent, so that only the path's own devices count. The kit's rppd resistors do
make thermal noise in ngspice (a 1.43 kOhm rppd gave 4.96 nV/rtHz against 4.87 from 4kTR). Flicker noise
of the input pair and the load mirror dominates up to about 1 kHz. The biopotential band is taken as 0.5
to 150 Hz. The output figure is all the noise that the 2 pF sees, which is what the ADC samples; it is an
estimate from ``.noise``, since ngspice has no periodic noise analysis. The off-isolation comes from an
AC run with channel 1 unselected and driven, channel 0 selected. The schematic has no pad, package or
substrate coupling, which will set the isolation of a real chip far below these figures.

Input pins
----------

The pin figures below come from the resized ``esd_in`` schematic with ``buffer_core``, ``buffer_out`` and
``bias`` extracted, with the electrode-bias channel in place.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Pin capacitance of in0 at 0.275 V, selected
     - 321 fF at tt, 321 fF at ff_hot
     - ``signoff sim benches/datasheet.toml pin_cap``
   * - Pin capacitance, unselected or powered down
     - 211 fF at tt, 212 fF at ff_hot
     - ``signoff sim benches/datasheet.toml pin_cap``
   * - Pin leakage, 30 fixed-seed mismatch samples of the worst pin states at ff_hot
     - 1.97 to 2.76 nA, mean 2.20 nA, sigma 0.19 nA
     - ``signoff run signoff/lucamux.toml`` (clean-clone CI run)

The selected figure includes the buffer input behind the closed switch, taken at 10 kHz, well inside
the loop bandwidth. The kit's analog pad measures 293 fF in the same way. The mismatch row holds every
one of 30 samples under 5 nA, on a short testbench of the worst pin states (power-down with the pin at
vdd, selected at 0 V, unselected at vdd and at 0 V beside a selected pin at 0 V, and unselected at 0 V
beside a selected pin at vdd). The worst sample is an unselected pin at 0 V beside a selected pin at vdd,
where the outer NMOS of the channel carries most of the current.

A switch away from a pin pulled to a rail (an electrode that came off) settles more slowly than a switch
inside the input range, because the buffer must first leave the rail and then slew about 1 V. The
``settle_rail`` rows hold both cases to 2 us at every corner, with the band of the settle rows. A switch
away from a pin at vdd to a channel at 0.15 V is the slower, 1.49 to 1.61 us, with ss_cold the worst; a
switch away from a pin at 0 V takes 0.47 to 0.55 us (``settle_rail`` in the clean-clone CI run, each
corner, ``buffer_core``, ``buffer_out`` and ``bias`` extracted).

ESD
---

SPICE has no snapback, avalanche or failure model, so the testbenches cannot show that a clamp survives.
They show where a 2 kV human-body-model pulse goes, and they judge ``esd_in`` against the kit's own
analog pad, ``sg13g2_IOPadAnalog``, under the same models in the same run. The kit's MOS junctions grow
only linearly beyond a few milliamps a device, so the pulse path of both cells is the kit's ESD diodes
(``diodevdd_2kv``, ``diodevss_2kv``), which have a forward fit for pulse current. The reference pad is
simulated with those diodes in place of its own pad diodes.

The tester is 100 pF charged to 2 kV, 1.5 kOhm and 7.5 uH, with 1 pF from the pin to the tester's
ground. Into a short it gives 1.22 A peak, 8.6 ns rise and 150 ns decay, inside the rows of 1.2 to
1.48 A, 2 to 10 ns and 130 to 170 ns. Each zap hits in0 with the other rail floating, and the rest of
lucamux unpowered.

The supply network assumed around the pin is one supply clamp like the kit's ``sg13g2_IOPadVdd``
between vdd and vss (an RC-triggered hv NMOS, 757/0.6 um), 100 pF of decoupling, and the substrate at
vss. The bench model of the clamp is built from the kit's parts without the gate antenna diode of the
kit cell, which stalls the transient, and at the width of the kit's CDL netlist, since its SPICE netlist
lists fewer fingers.

Figures at tt (``signoff sim signoff/lucamux.toml esd_* --corner tt``, ``esd_in`` schematic):

.. list-table::
   :header-rows: 1

   * - Zap on in0
     - Pad peak, esd_in / kit pad (V)
     - Pad ratio (row: at most 1)
     - rppd current, esd_in / kit design point (mA/um)
     - Resistor ratio (row: at most 1)
     - Core side to vss / vdd, esd_in (V)
     - vdd to vss, esd_in (V)
   * - positive against vss
     - 12.2 / 12.9
     - 0.95
     - 1.05 / 20.9
     - 0.05
     - 8.1 / 1.0
     - 7.1
   * - negative against vss
     - 4.3 / 6.9
     - 0.63
     - 0.85 / 10.6
     - 0.08
     - 1.0 / 1.0
     - 0.01
   * - positive against vdd
     - 5.7 / 6.8
     - 0.84
     - 1.17 / 10.4
     - 0.11
     - 1.0 / 1.0
     - 0.01
   * - negative against vdd
     - 11.8 / 13.6
     - 0.86
     - 0.85 / 22.1
     - 0.04
     - 1.0 / 8.4
     - 7.5

The pad peak of ``esd_in`` is judged against the kit pad's, since both conduct through the same diodes.
The rppd current per um is judged against the kit pad's design point, its own pad peak less one diode
drop across its 584 Ohm and 1 um secondary resistor. The kit pad's simulated resistor current (0.13 to
0.19 mA/um) is no bound, because its secondary diodes barely conduct in the model, so a secondary that
clamps harder would score worse. The core-side voltages, the secondary currents (the stacked lv PMOS
carries an estimated 4.4 to 5.0 mA/um in the positive zaps) and the clamp currents rest on MOS
junctions beyond their fitted range, so they are printed by the testbenches and not judged.

The two zaps that cross into the other rail (positive against vss, negative against vdd) end in the
supply clamp and put 7.1 to 7.5 V across vdd and vss at 1.2 A, with the kit pad at 7.0 to 7.2 V. That
is the clamp's own on-current limit with its gate fully driven, far outside its fitted range and above
what lv devices between the rails can take, so a chip that uses lucamux needs more clamp width or more
supply pads than the network assumed here.

Electrode-bias channel
----------------------

A fifth channel reads the chip's electrode-bias line, which a driver elsewhere on the chip holds near the
middle of the 1.8 V supply ``vdd_bias``. The line may sit anywhere from 0 V to vdd_bias, also while vdd
is off, so nothing that ``ebias`` can reach is an lv device. ``esd_hv`` protects the pin on vdd_bias and
vss. Behind it, ``ediv`` divides the line by 2/9 (0.675 to 1.8 V onto 0.15 to 0.40 V) with nine equal
rppd units, and both of its switches sit where the voltage is low: an hv foot switch under the lower arm
and an hv ``tap_sw`` from ``tap`` to ``t_in``. A fifth T-switch passes ``t_in`` to ``inp``. ``lshv``
turns ``on4`` from ``ctrl`` into ``g4`` and ``g4_b``, which swing to vdd_bias and drive the hv switches
with the whole of vdd_bias.

Selected (en = 1, sel2 = 1)
   The string draws under 2 uA from the line. The foot switch's on-resistance counts in the lower arm and
   is sized so that the ratio is 2/9 with the 10 kOhm source and the pad's 2 kOhm in the upper arm. A
   source other than 10 kOhm moves the gain by -0.08 to -0.10% per kOhm above it (``bias_gain`` with 20
   kOhm, tt, ss_cold and ff_hot). Readings below 0.675 V clip at the buffer's lower end, which shows a
   bias driver stuck low.

Unselected or powered down
   The foot switch and ``tap_sw`` are open, so the string carries only leakage and ``tap`` follows the
   line. An hv NMOS driven by ``g4_b`` ties ``t_in`` to vss. When the channel is selected again,
   ``tap_sw`` passes the charge of ``tap`` onto ``inp``, which peaks at 0.52 to 0.63 V before the divider
   and the buffer settle.

vdd down
   ``ctrl`` holds no level then, and a cross-coupled level shifter would keep any state. A detector of
   vdd built from hv devices on vdd_bias forces ``g4`` low until vdd passes 0.69 to 0.71 V, and it draws
   2.4 nA from vdd_bias at ff_hot with vdd up. With the channel selected, ``g4`` rose as vdd passed 0.75
   to 0.76 V and fell as it came down through 0.64 to 0.68 V (``bias_sequence``).

Figures from the ``make check`` run of the table of electrical characteristics (``buffer_core``,
``buffer_out`` and ``bias`` extracted, the channel's leaves as schematics):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - gain error, slope from 0.9 V to the top input against 2/9
     - 1%
     - -0.15%
     - -0.06%
     - -0.18%
   * - gain deviation sigma, 30 fixed-seed samples
     - 0.3%
     - 0.12%
     -
     -
   * - settling to 0.1%, channel 0 at 0.15 V to the bias channel
     - 2 us
     - 0.58 us
     - 0.60 us
     - 0.69 us
   * - settling to 0.1%, the bias channel to channel 0 at 0.15 V
     - 2 us
     - 0.53 us
     - 0.50 us
     - 0.60 us
   * - ebias current, selected, line at 1.98 V
     - 2.5 uA
     -
     -
     - 1.92 uA
   * - ebias current, unselected or powered down, 0 V to vdd_bias
     - 5 nA
     -
     -
     - 0.60 nA
   * - vdd_bias current in power-down
     - 50 nA
     -
     -
     - 3.1 nA
   * - power sequence, largest ``g4`` while vdd is down
     - 100 mV
     - 0.04 mV
     - 0.17 mV
     - 0.03 mV
   * - power sequence, largest ``t_in``
     - 10 mV
     - 2.4 mV
     - 0.01 mV
     - 1.4 mV
   * - power sequence, largest line current
     - 5 nA
     - 0.01 nA
     - 0.02 nA
     - 0.44 nA
   * - device ratings, power-down, active and sequence (ratio to the rating)
     - 1
     - 0.973, 0.973, 0.980
     - 0.970, 0.970, 0.992
     - 0.975, 0.975, 0.981

The top input is the lower of 1.8 V and vdd_bias at each corner, 1.62 V at ss_cold, so that no bench
drives the line past its own supply. The gain is the slope between 0.9 V and the top input, so the
buffer's offset drops out of it. In the 30 samples at tt the deviation ranged from -0.40 to +0.09%.

The power sequence brings vdd_bias and the line to their maximum in 1 us, then ramps vdd up over 10 us,
holds it and ramps it down over 10 us. Three copies of lucamux see the same supplies: en low, en high with
channel 0, and en high with the bias channel. In the first two ``ctrl`` never selects the channel, and
they are judged while vdd is below 1.08 V. The third is judged while vdd is below 0.5 V, the threshold of
``ctrl``'s lv devices, because the channel is meant to follow ``ctrl`` once ``ctrl`` drives a level.
Below 1.08 V at ss_cold, the bottom of the range is also the corner's supply, so no detector could hold a
selected channel off up to it and still let it work there.

Device ratings hold every lv device to the corner's vdd and every hv device to its vdd_bias, between any
two terminals, plus 50 mV. The power-down checker reports them from its operating points of all 5832
cases on both views, and ``tclsh tools/pdcheck.tcl ratings`` from the DC operating points of the active
states (``benches/ratings_active.sp``: each channel, the bias channel with the line at 0.9 V, the top
input and vdd_bias, unselected and powered down with the line at 0 V, half and all of vdd_bias) and from
every time point of the power sequence. The worst device in power-down and at the active points is an hv PMOS
of the level shifter or of the pad cell with the whole of vdd_bias across it, 0.97 to 0.98 of the
rating. In the sequence it is an hv PMOS of the vdd detector, 0.99 at ss_cold. The power sequence ramps vdd_bias
over 10 us. A ramp of 1 us pulled a node of the vdd detector 1.2 V below vss in simulation, so vdd_bias
must ramp over 10 us or more.

The four zaps of the ESD testbenches run on ``ebias`` against vdd_bias and vss, with vdd and the other
rail floating, and the kit's analog pad on the same rails of its own chip as the reference. Each domain
has its own supply clamp and 100 pF. Figures at tt (``signoff sim signoff/lucamux.toml esd_bias_* --corner
tt``, ``esd_hv`` schematic):

.. list-table::
   :header-rows: 1

   * - Zap on ebias
     - Pad peak, esd_hv / kit pad (V)
     - Pad ratio (row: at most 1)
     - Resistor ratio (row: at most 1)
   * - positive against vss
     - 12.3 / 12.9
     - 0.95
     - 0.03
   * - negative against vss
     - 4.3 / 6.9
     - 0.63
     - 0.05
   * - positive against vdd_bias
     - 5.7 / 6.8
     - 0.84
     - 0.07
   * - negative against vdd_bias
     - 11.9 / 13.6
     - 0.87
     - 0.03

The crossings of the ranges were run once on the channel's gain testbench, with vdd_bias crossed against
vdd (``doc/crossings.rst``). The worst gain error there is 0.26% at ss_hot_low.

Model
-----

``model/lucamux_model.sv`` is a real-number SystemVerilog model of the path for system simulation. The
selected input charges the buffer input node ``C_INPUT`` through the pin's 10 kOhm and ``R_SWITCH``, the
pad resistor and the closed T-switch. The buffer follows it with an offset ``VOS``, a slew-rate limit of
plus or minus ``SR`` and the loop K / (s (1 + s/p2)), with K = wc / sin(PM) and p2 = wc tan(PM). The up
parameters serve a step that ends in the upper half of the range, the down parameters one that ends in
the lower half. Two terms follow the transistors through the end of a slew:

- The input pair pushes a current C_PUSH sech^2(e / E_PUSH) d(out)/dt onto the input node, where e is
  the differential input.
- While ``out`` slews down, the load mirror falls behind. Its error, referred to the input, grows at
  SAG_RATE during the slew and decays with TAU_SAG after it.

The bias channel is a source G_BIAS x ``ebias`` behind R_BIAS, which drives C_BIAS when the channel is
selected. While it is open, the part C_TAP follows the line, and on selection it shares its charge with
the input node. In power-down ``out`` is 0 V and the inputs are ignored. The model has no noise or
leakage.

The ``model`` bench fits the parameters at each corner from its own transistor runs with the extracted
core: the loop and offset of the buffer, a step of the lone buffer from an ideal source for the push and
the sag, the settle bench's channel switch for SAG_RATE, and the bias channel's step for its four
parameters. It then compares the model's settling with the transistors' on the channel switch and on the
bias channel's step, both ways:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - wc up / down
     - Mrad/s
     - 13.1 / 12.9
     - 12.5 / 12.5
     - 12.9 / 12.7
   * - PM up / down
     - deg
     - 70.8 / 71.2
     - 74.6 / 75.3
     - 65.4 / 66.0
   * - SR
     - V/us
     - 0.92
     - 0.82
     - 1.01
   * - VOS
     - mV
     - -0.01
     - 0.24
     - -0.33
   * - R_SWITCH
     - kOhm
     - 6.3
     - 16.8
     - 4.3
   * - C_PUSH / E_PUSH
     - fF / mV
     - 45.2 / 95
     - 44.0 / 91
     - 44.9 / 101
   * - SAG_RATE / TAU_SAG
     - mV/us / ns
     - 78 / 35.1
     - 59 / 41.6
     - 68 / 30.8
   * - G_BIAS
     -
     - 0.2220
     - 0.2222
     - 0.2220
   * - R_BIAS / C_BIAS / C_TAP
     - kOhm / fF / fF
     - 196 / 247 / 101
     - 215 / 253 / 101
     - 178 / 245 / 101
   * - channel switch up, model / transistors
     - us
     - 0.526 / 0.543
     - 0.463 / 0.470
     - 0.521 / 0.521
   * - channel switch down, model / transistors
     - us
     - 0.531 / 0.534
     - 0.536 / 0.537
     - 0.610 / 0.596
   * - bias channel selected, model / transistors
     - us
     - 0.558 / 0.582
     - 0.577 / 0.605
     - 0.689 / 0.688
   * - bias channel left, model / transistors
     - us
     - 0.531 / 0.534
     - 0.483 / 0.504
     - 0.609 / 0.596
   * - settle_err_pct
     - %
     - 4.0
     - 4.5
     - 2.4

These figures come from the ``model`` bench in the same ``make check`` run as the table of the
electrical characteristics. The model row holds at every corner. The model does not represent the fast
kick at the start of a down step, when the pair's common source discharges into the mirror, so the
transistors lead it by about 20 ns early in a down slew. In the run before ``buffer_out`` and ``bias`` were drawn, the
transistors' down steps at ff_hot ended on a ring peak of 0.255 mV against a band of 0.250 mV, so a small
change there can move the down figure by about 12%.

Logic
-----

``rtl/ctrl.sv`` decodes en, sel2, sel1 and sel0, and codes 1xx select the electrode-bias channel. With en low every output is in its power-down state whatever
sel holds, also when sel is unknown. The Icarus bench ``tb/logic_tb.sv`` runs ``ctrl`` with the model:
each of the eight sel codes decodes to its own switch drives, each code 0xx settles ``out`` to its channel's level within 2 us, en low puts every output in power-down
and ``out`` at 0 V, and with sel unknown and en low no output is unknown. The stock OpenROAD flow
(``flow/run.sh``, platform ihp-sg13g2, a virtual 10 MHz clock with 20 ns input and output delays, slow
and fast corners with a 5% derate) routes it on a 160 um die. The flow buffers the inputs only, to keep
the power-down leakage of ``ctrl`` low. Its figures are in the table of the electrical characteristics.

Curves
------

The curves are made by ``make plots`` and come from the netlist with ``buffer_core``, ``buffer_out`` and
``bias`` extracted unless their title says otherwise.

.. list-table::
   :header-rows: 1

   * - Picture
     - Content
   * - ``plots/settle.png``
     - settling up and down at ss_cold, with the 0.1% band
   * - ``plots/wake.png``
     - wake-up from power-down with the selected input at 0.15 V and at 0.40 V
   * - ``plots/loop.png``
     - loop gain and phase at both ends of the input range, tt
   * - ``plots/offset.png``
     - histogram of the 30 offset samples at tt
   * - ``plots/leakage.png``
     - pin current against pin voltage at ff_hot, selected, unselected and powered down
   * - ``buffer_core_layout.png``, ``buffer_out_layout.png``, ``bias_layout.png``
     - the drawn leaves
   * - ``plots/schematic_*.png``
     - the leaf schematics

Layout
------

Three leaves are drawn, each by a short Magic script (``layout/buffer_core.tcl``, ``buffer_out.tcl`` and
``bias.tcl``) that places the kit's device generators and draws straight wires with the procedures of
``layout/common.tcl``. Each has its own analog configuration, in which drc finds no error in the kit's
deck and lvs matches, and every bench of the models configuration simulates the three extracted.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size
     - Area
     - Extracted wiring
     - Farthest N+ from a tie
   * - ``buffer_core``
     - 30.9 by 55.9 um
     - 1727 um2
     - 119 fF
     - 6.1 um
   * - ``buffer_out``
     - 47.5 by 41.3 um
     - 1960 um2
     - 35.5 fF
     - 2.3 um
   * - ``bias``
     - 24.3 by 13.5 um
     - 328 um2
     - 25.6 fF
     - 5.9 um

Our own check of LU.b and the wide-metal spacing rules (``make layout-rules``) finds no violation on any
of the three GDS files. The pictures are ``doc/*_layout.png``.

``buffer_core``, from the top:

- The PMOS mirror row has the reference and the tail in the middle, the three CS-source units around them
  and the link switch beside the reference, in its own n-well with an n-well tie ring.
- The pull-downs of ``cs`` and ``iref`` sit on a substrate tie between the two n-wells.
- The input pair is two rows, A B B A over B A A B, with a dummy at each row end, in one n-well tied to
  vdd. Its drains ``o1`` and ``d2`` run down to the load on metal4 as a matched pair of equal length.
  Every other wire that crosses one of them crosses both.
- The NMOS load mirror is one row, A B B A with a dummy at each end, in a substrate-tie ring, with the
  pull-downs of ``o1`` and ``d2`` at the ends of their wires.

Magic puts the diffusion area of the whole ``cs`` net on one dummy, which only moves junction
capacitance within that net.

``buffer_out`` is mostly its Miller capacitor, one 40 by 40 um cap_cmim on the west side with ``out`` on
its Metal5 bottom plate and ``nz`` on its TopMetal1 top plate. A 6 um strip on the east side holds the
rppd zero resistor above the two CS units, which stand side by side, the feedback switch beside the
resistor and the ``out`` pull-down below the CS units, all in one substrate-tie ring. ``o1``, ``fb``,
``fbs``, ``pd``, ``pd_b`` and ``vdd`` leave on Metal3 at the east edge, which faces ``buffer_core``.
``vdd`` is a stub for the level above, since no device of the cell uses it.

``bias`` is one row of 0.5/10 um NMOS units, L D L D L D L D L with a dummy at each end, where D are the
four diode units and L the five output units, so both sides share the row's centre. The series switch
and the ``nb`` pull-down sit at the west end, ``nb`` and ``iref`` run on Metal3 along the row, and a
substrate-tie ring and a ``vdd`` strap surround it.

Departures from the published amplifier
---------------------------------------

The power-down technique follows the differential amplifier of Zwerger and Graeb, "Detection of
Asymmetric Aging-Critical Voltage Conditions in Analog Power-Down Mode" (DATE 2015), Section II and
Section V.A. lucamux departs from it as follows.

- A two-stage Miller buffer replaces the single differential stage. It must drive the ADC's 2 pF to 0.1%
  within 2 us in unity gain, which needs the gain of a second stage.
- The input pair is PMOS, with its n-well at vdd. The input range of 0.15 to 0.40 V is close to vss, which
  an NMOS pair cannot take on a 1.08 V supply. With the n-well at vdd and both gates pulled to vdd in
  power-down, the pair has no gate-to-bulk stress at all.
- A series switch opens the feedback leg in power-down. Without it the pull-up on ``fb`` would drive
  ``out`` and the ADC capacitor to vdd, and the pull-down on ``out`` would fight it.
- The channel switches are T-switches with a shunt of the middle node to ``out`` in place of single pass
  gates. The shunt bootstraps the inner switch of each unselected channel, which keeps the pin leakage
  under 5 nA at ff_hot.
- The pair's common source ``cs`` is pulled to vss in power-down. The published fix leaves it floating,
  which is allowed because it is shared, but a defined voltage makes the power-down state independent of
  leakage.
- A PMOS link switch opens between the reference diode and ``pg``, so that the reference, the tail and
  the CS-stage source all see vdd on their gates while ``iref`` is pulled down.
- The checker counts a floating matched terminal as a violation whatever its voltage, which is stricter
  than the published violation report, since a node held only by leakage moves with mismatch, light and
  corner.
- The checker takes node voltages from ngspice operating points of the whole circuit, over 5832 boundary
  conditions a corner on the schematic and on the netlist with the drawn leaves extracted (eight select
  codes, six tied inputs), in place of static voltage propagation. It reads the circuit from ngspice's own
  expansion of the netlist.
  It pushes 100 nA into every matched terminal's own net that no closed switch holds in the case's
  operating point, and reports the net as floating when it moves more than 200 mV.

Verification
------------

``make check`` runs the tool tests, the layout rules and ``signoff run`` on every configuration: the
models configuration of lucamux and the analog configurations of ``buffer_core``, ``buffer_out`` and
``bias``. Every row above is simulated at its corners there. The crossing corners of the ranges (sf and fs
at 1.08 V, ss hot, ff at low supply, passives crossed against transistors) were run once outside CI on the
schematic, before ``buffer_out`` and ``bias`` were drawn and before the bias mirror became 4:5, and every
row held there (``doc/crossings.rst``). The resized pad cell was run once more at ff_passives_slow, where
the leak bench reads 1.93 nA. Seven planted faults are caught: a miswired unit of the drawn pair (lvs of
``buffer_core``), a miswired unit of the drawn bias mirror (lvs of ``bias``), a missing ``fb`` pull-up
(pd_pairs on both views), a Miller capacitor of four times its area in the schematic and the layout
(settling), swapped sel bits in the RTL (the logic bench), a pad cell without its ESD diodes (the pad
peak of the negative zap against vss), and a level shifter without its vdd detector (``g4`` in the power
sequence).

Not verified: the ESD strength of the pad cell beyond the comparison with the kit's analog pad (SPICE
has no failure model), ageing itself (ngspice has no ageing model, so the power-down terminal difference
stands in for it), a checker group for cascoded mirrors (a listed miss of the checker's tests; lucamux
has no cascode), and the crossing testbenches with the electrode-bias channel, the drawn ``buffer_out``
and ``bias`` and the 4:5 bias mirror in place (only the channel's gain testbench was run there, before
those two were drawn). ``ediv``, ``lshv``, ``esd_in``, ``esd_hv`` and ``tsw`` are not drawn.
