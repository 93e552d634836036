Design failures
===============

Each failure met while designing, with its cause and fix. The runs named "buffer loop deck" were a
scratch deck of the buffer and bias alone (loop broken at ``fbs`` with a large inductor, 2 pF load), which
is not kept; the fixes are checked by the committed benches named in each entry.

CS stage in triode at the bottom of the range
---------------------------------------------
The first cut matched the CS transistor's current density to the load mirror (both L = 10 um), which
cancels systematic offset. With ``out`` at 0.15 V the CS device then ran with Vds below its Vdsat, and
the second stage had 10 dB of gain at tt and 6.5 dB at sf (buffer loop deck). We moved the CS device into
weak inversion (two units of 10/2 um) and the load mirror to low overdrive (two units of 4/5 um a side),
so the CS gate and the mirror diode still sit within a few mV of each other at every corner. The second
stage now has 25 to 28 dB at 0.15 V. Covered by the function and stability rows.

Systematic offset of the first stage
------------------------------------
With a 2/5 um load mirror the diode sat 45 to 55 mV above the CS gate, which put up to 9.9 mV of
systematic offset on the output at tt (buffer loop deck). The 4/5 um mirror of the previous entry brings
the gap to under 12 mV at every corner and the function error to 0.3 mV or less.

Common-mode error from short PMOS mirror devices
------------------------------------------------
With the tail and the CS-stage source at L = 1 um, the output error moved by 2 mV between 0.15 V and
0.40 V in at ss (buffer loop deck), which is a first-stage CMRR of about 42 dB. The PMOS mirror went to
8/2 um units, and the error now moves by less than 0.3 mV across the range at every corner.

Bench buffers in the supply current
-----------------------------------
The first powerdown bench fed its own kit buffers (the digital pin drivers) from the measured supply,
which added about 10 nA at ff_hot. The bench drivers now have a supply of their own (``vdd_drv``) in every
bench.

Offset sigma above the stretch row
----------------------------------
The first cut (pair of four 5/1 um units a side, load mirror of two 4/5 um units a side) had an offset
sigma of 1.13 mV over the 30 samples at tt, against the 1 mV stretch row. A 30-sample sigma has a
standard error of about 13%, so we sized for 0.8 mV. Three sizings were tried on the schematic, each
with `signoff sim signoff/lucamux.toml offset --samples 30` at tt, ss_cold and ff_hot:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pair, a side
     - Load mirror, a side
     - CS stage
     - Sigma tt / ss_cold / ff_hot (mV)
   * - first cut
     - 4 x 5/1 um
     - 2 x 4/5 um
     - 2 x 10/2 um
     - 1.13 / not run / not run
   * - 1
     - 4 x 8/1 um
     - 2 x 2.2/9 um
     - 2 x 4/1 um
     - 0.833 / 0.837 / 0.828
   * - 2
     - 4 x 8/1 um
     - 2 x 3/9 um
     - 2 x 4.5/1 um
     - 0.820 / 0.823 / 0.815

The pair went from 20 to 32 um2 a side at the same current, which takes its share from 0.7 to 0.55 mV.
The load mirror went longer at a lower W/L, so its gm_n/gm_p fell from 0.76 to 0.54 a side (tt, unity
gain at 0.275 V, schematic) while its area grew from 40 to 54 um2. The CS stage had to follow the mirror,
because its gate must sit within a few mV of the mirror diode to keep the systematic offset small. With
two 4.5/1 um units the gap is 0.07 mV at tt. The second attempt is kept. The phase margin fell from 77
to 71 deg at tt and to 65.7 deg at ff_hot, which still leaves 15 deg to the row. The scratch
sizing runs are not kept; the kept sizing is covered by the offset, stability and function rows.

Checker without an operating point under the pull-up fault
----------------------------------------------------------
The first CI run with the checker on both views failed the planted ``drop_fb_pullup`` fault as a crash,
not a catch. At ss_cold, on the extracted view, one case had no operating point: ``fb`` floats under the
fault, and after 100 nA had pushed it 1.8 V up and the push was released, every gmin and source stepping
failed to bring it back. The checker's power-down decks now put a 10 GOhm shunt on every node. The case
converges in about 1 s, and the fault reads 1080 mV on both views at ss_cold (``signoff sim
signoff/lucamux.toml pdpairs`` on a patched copy). The shunt moves a node that passes as held by
0.26 mV at most.

Leakage of the synthesised ctrl
-------------------------------
With the stock flow's buffers on every port, the routed ``ctrl`` leaked about 70 nA in power-down at
ff_hot, against 15 nA for the hand-written decode, and the power-down current of the path would have
risen from 33 to 88 nA (powerdown bench at ff_hot on a copy of the design). The flow now buffers the
inputs only (``BUFFER_PORTS_ARGS = -inputs``), which leaves the ctrl at about 36 nA and the path at
54 nA against the 200 nA row. Removing the port buffers altogether is not possible, because ``pd_b``
would then be a plain wire from ``en``, which a SPICE subcircuit cannot express.

Pin leakage under local mismatch
--------------------------------
The pad cell as first built (hv NMOS 500/0.45 um and hv PMOS 360/0.4 um primaries, a 1.5 kOhm rppd
1 um wide, and single 0.15/0.13 um lv secondaries) met the leak row at 3.35 nA at ff_hot. Over 30
fixed-seed mismatch samples of the worst pin states at ff_hot, the largest pin current ranged from
3.36 to 5.62 nA (mean 3.75, sigma 0.45), and sample 23 passed 5 nA with a pin at vdd in power-down
(``signoff sim signoff/lucamux.toml leak_mismatch --corner ff_hot --samples 30`` on that cell). The
single secondary NMOS has a threshold sigma of about 28 mV, which spreads its off-current over more
than a decade. A longer device leaks more in this kit, so we stacked each secondary two high at
0.3/0.13 um. Both primaries went down to 100 um, because the kit's ESD diodes now carry the pulse,
and the rppd went to 2 um wide at 2.0 kOhm. Figures are at ff_hot on the esd_in schematic with the
extracted core. Power-down current is from the powerdown bench, pin capacitance from ``signoff sim
benches/datasheet.toml pin_cap``. The first cut's figures come from the same benches run with its
netlist.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Primaries
     - rppd
     - Secondaries
     - Leak (nA)
     - 30 samples worst / mean / sigma (nA)
     - Power-down (nA)
     - Pin, unselected / selected (fF)
   * - first cut
     - 500/0.45 and 360/0.4 um, no diodes
     - 1/5.5 um, 1.5 kOhm
     - one 0.15/0.13 um each
     - 3.35
     - 5.62 / 3.75 / 0.45
     - 54.0
     - 353 / 456
   * - 1
     - 100/0.45 and 100/0.4 um, two diodes each way
     - 2/15 um, 2.0 kOhm
     - two 0.3/0.13 um in series each
     - 1.91
     - 2.60 / 2.09 / 0.15
     - 48.5
     - 212 / 315

The first attempt is kept. Its worst sample is an unselected pin at 0 V beside a selected pin at
vdd, where the outer NMOS of the multiplexer carries most of the current. A second draw of 30
samples (``--seed 2``) ranged from 1.86 to 2.78 nA.

One diode pair in the pad cell
------------------------------
With one diode of each kind beside 100 um primaries, 1.2 A forced into the pad held it 9.0 V above
its rail at tt, against 6.6 V for the kit's analog pad with the same diodes (a scratch DC deck of both
pads with their rails grounded, not kept). The kit pad's clamps are 40 and 20 separate instances, and
the model limits junction current per instance, so its hv PMOS takes a large share of the current. Two
diodes of each kind bring the pad to 5.6 V at 1.2 A and to -4.3 V at -1.2 A, against 6.6 V and -6.8 V
for the kit pad. The ESD benches at tt confirm it: the pad peak of esd_in is 0.63 to 0.95 of the kit
pad's over the four zaps, and the rppd carries 0.85 to 1.17 mA/um.

Kit antenna diode stalls the ESD zaps
-------------------------------------
The first zap deck with the kit's analog pad beside lucamux made no progress past 73 ps, at time steps
near 10 fs (``signoff sim signoff/lucamux.toml esd_pos_vss --corner tt``, first cut of the deck). The
stall is in the ``dantenna`` diode of the pad's secondary protection. Its ``darea`` model has
nbv = 48.9, with which ngspice computes a breakdown voltage below 0 V, so the diode current jumps where
it leaves its forward branch at -3 vt, and the model's 700 ns transit time turns the jump into a step
of stored charge. The zap decks now set the transit time of ``darea`` to 0 before the run. Only the
reference's secondary uses that model, and it carries microamps behind 110 kOhm of series resistance,
so the pad and resistor figures do not rest on its stored charge. The same diode sits on the gate of
the kit's supply clamp, which the bench model of the clamp leaves out.

Clamp currents read from the far terminal
-----------------------------------------
The first zap run read each clamp's current as PSP's ``ide``. PSP gives its terminal currents in its
own drain-source order, which turns when vds changes sign, so while a clamp conducts backwards ``ide``
is the current of its far terminal and leaves out the junction at the pad. The lv PMOS secondary of
``esd_in`` read 0.034 mA in the positive zap against vss while its series resistor carried 2.1 mA
(``signoff sim signoff/lucamux.toml esd_pos_vss --corner tt``). The decks now take the larger peak of
``ide`` and ``ise`` for every clamp, and that secondary reads 1.32 mA (4.4 mA/um).

Zap run time
------------
With 50 ps steps over the whole 600 ns, a zap of lucamux and the reference pad took about 43 s at tt.
The step is now capped at 1 ns instead. The truncation error keeps it near 50 ps over the rise (184
points in the first 10 ns), a zap takes about 7 s, and the pad and resistor ratios agree with the
50 ps run to three digits in every zap (``signoff sim signoff/lucamux.toml esd_* --corner tt``).

Power-down checker on one worker under signoff
----------------------------------------------
The first parallel checker took its worker count from ``nproc``, and under signoff it ran on one worker
and took 282 s for tt (``signoff sim signoff/lucamux.toml pdpairs --corner tt``). signoff sets
OMP_NUM_THREADS to 1 for its simulators, and ``nproc`` reports that in place of the processors the
process may use. The checker now asks ``nproc`` with that variable removed, so it still follows a
``taskset`` pinning.

Power-down checker dominated by fresh operating points
------------------------------------------------------
With held nets no longer pushed, eight workers still took 67 s for tt, because every case began its own
DC analysis and so its own gmin stepping, about 130 ms of ngspice a case, against a few ms for a point
that continues from the one before. Each worker now runs one DC sweep whose points are the cases, with
the pin ties, select levels and pushes as tables of the swept point. On 40 cases the node voltages agreed
with the fresh operating points to within 0.4 uV. A tt corner now takes about 15 s for both views. Under
the pull-up fault a release of the pushed ``fb`` costs a gmin stepping, so the pushes run net by net
across the cases, and the fault takes about 17 s at ss_cold instead of 164 s with a release after every
case.

t_in afloat while vdd is down
-----------------------------
The first cut of the bias channel tied ``t_in`` to vss with an lv NMOS driven by ``on_b4`` from ``ctrl``,
as planned. With vdd at 0 V that gate is dead too, ``tap_sw`` is off and nothing holds ``t_in``. In a
scratch transient of the power sequence with the line at vdd_bias, ``t_in`` drifted to 27 to 71 mV before
vdd came up and to 0.10 V after it went down (tt, ss_cold, ff_hot). The tie is now an hv NMOS driven by
``g4_b`` of the level shifter, which is high in every state where the channel is off, vdd down included,
and ``t_in`` stays within 2 mV in the ``bias_sequence`` bench.

Detector trip spread
--------------------
With a 0.3/0.45 um hv NMOS as the detector's pull-down, ``low`` fell at vdd = 0.48 V at ff_hot and 0.64 V
at ss_cold (scratch DC sweep of ``lshv`` alone), so the bias channel could follow ``ctrl`` from a vdd at
which ``ctrl`` barely holds a level. A 10 um long device moves the trip to 0.69 to 0.71 V at the three
corners, since the long device's threshold varies less and the pull-up's current sets the trip just above
it.

Line current in the first power-sequence window
-----------------------------------------------
The copy of the sequence bench that selects the bias channel was first judged while vdd was below 0.6 V.
At tt the channel turns off as vdd falls through 0.68 V, and the divider's string recharges from the
line through its upper arm with a time constant of about 0.1 us. At the start of the window the line
current was still 4.59 nA against the 5 nA row (``signoff sim signoff/lucamux.toml bias_sequence --corner
tt``). That window had no reason behind its 0.6 V. It is now 0.5 V, the threshold of ctrl's lv devices,
below which ``ctrl`` holds no level and only the detector keeps the channel off. The line current there
is 0.03 to 0.44 nA over the corners.

Ideal reference in the power sequence
-------------------------------------
The first sequence bench fed each ``ibias`` pin from an ideal 2 uA source. In power-down and while vdd
fell, the bias mirror took no current, and the source drove the pin to 5.2 V (``tclsh tools/pdcheck.tcl
ratings`` on the sequence at tt). With a source that faded near vdd the pin instead stayed at 0.97 V after
vdd had gone. The bench now feeds the pins from a PMOS mirror on vdd, as a chip's reference would, so each
pin falls with vdd.

Detector node below vss on a fast vdd_bias ramp
-----------------------------------------------
With vdd_bias brought up in 1 us, the node between the two long pull-up PMOS of the vdd detector went to
-1.19 V at tt, which put 2.0 V across the upper one, 1.08 of its rating (scratch transient of ``lshv``
alone). With a 10 us ramp it never left 0 V. We did not find out whether this is the device or its model.
The sequence bench ramps vdd_bias and the line over 10 us, like vdd, and the datasheet asks for a vdd_bias
ramp of 10 us or slower.

on4 below vss as vdd collapses
------------------------------
With en low, ``on4`` went to -56 mV at the end of the vdd ramp-down, since ``ctrl``'s output fades with
vdd and the gates on that net are pulled down by coupling. The input NMOS of the level shifter then saw
1.856 V from its drain at vdd_bias to its gate, 1.003 of its rating at tt (ratings on the sequence). A
weak hv NMOS (0.3/10 um) driven by ``g4_b`` now ties ``on4`` to vss while the channel is off. ``ctrl``
still lifts ``on4`` against it, and the worst hv device of the sequence is at 0.98 to 0.99.

Inner nodes of kit cells in transient ratings
---------------------------------------------
The device ratings were first taken at every time point of the function and bias-pin benches. At ss_cold
the inner node of a stacked NMOS pair in a kit cell of ``ctrl`` sat at -0.12 V for microseconds after a
switch, 1.06 of the lv rating, and each switching edge of the level shifter pulled ``g4_b`` briefly to
-0.37 V. The row names the active operating points, and these are transients of the cells' own
switching, so the active ratings are now taken at the DC operating points of every active state
(``benches/ratings_active.sp``). The sequence is still rated at every time point.

Model settling with the bias channel
------------------------------------
The model's first cut with the bias channel (divider ratio, Thevenin resistance, driven capacitance and
the charge on ``tap``) met the model row at tt (7.9%) and missed it at ss_cold (17.6%) and ff_hot (24.4%),
in the ``model`` bench at each corner. The misses came from the buffer, not the divider. At ss_cold the
load mirror's ``d2`` falls during a down slew and takes about 50 ns to recover, which gives a 0.58 mV
undershoot against a 0.21 mV band. At ff_hot the input pair pushes a few mV onto ``inp`` at the end of the
slew. The model gained both as terms fitted per corner from a step of the lone buffer, and the switch
resistance is now fitted per corner too. The row reads 4.0, 4.9 and 2.2%.

Miller capacitor fault above the MIM area limit
-----------------------------------------------
Once ``buffer_out`` was drawn, the planted ``miller_cap`` fault had to patch its layout script as well as
its schematic. As a single 80 by 80 um plate it failed the kit's DRC on MIM.g, which allows at most
5625 um2 of MIM in one device. The fault now adds three more 40 by 40 um units in parallel, in the
schematic and in the script, which keeps its four times larger capacitance. The kit generator's 2 by 2
array could not serve, because it records the first unit's outline as the cell's outline and ``put``
then copied one unit only.

Layout traps in buffer_out
--------------------------
- Magic writes only the first rectangle of a mask hint, so a second EXTBlock box over the rppd was lost.
  The ``extblock`` procedure now takes one box that covers every resistor of the cell.
- The rppd's own metal2 pads are 0.133 um2 and failed M2.d. The script adds 0.4 um pads.
- Magic keeps Via4 0.81 um from the MIM, further than the plate's own Metal5 reaches, so ``out`` lands on
  a Metal5 tab beside the plate.
- A label placed on a via stack was moved by Magic onto the via layer. ``nz`` is labelled on its
  TopMetal1 tab.

Bias mirror ratio with the corner
---------------------------------
The bias mirror was drawn first as it stood in the schematic, two 2/2 um units a side at 1:1. Its own
row (``signoff sim signoff/bias.toml bias_mirror``) showed that it sank 13 to 34% more than ``ibias`` at
nominal (tt +24.6%, ss_cold +13.4%, ff_hot +34.3%). The units ran in weak inversion with ``nb`` at 0.28 V,
and the output units sit at the buffer's reference diode, 0.58 to 0.93 V, so DIBL raised the output
with the corner. Every lucamux row had been met with that current, and the railed-pin settling at
ss_cold needed about 1.97 uA or more, so a true 1:1 at 2 uA would have left it no margin. The mirror now
has four diode units and five output units of 0.5/10 um, which run in stronger inversion. It is designed
for 2.5 uA, the current that the buffer was sized around, and its nominal error is +1.0 to +5.5% over
the corners.

Metal area on small pads
------------------------
The first drawings of ``bias`` failed M3.d on the lone via2 pads of ``ibias``, ``pd`` and ``pd_b``, which
now run as Metal3 stubs to the cell edge. The redrawn 0.5 um units failed M2.d on the generator's 0.088 um2
Metal2 pads at their sources and at the dummies' drains, so they are drawn without those vias and those
terminals stay on Metal1 down to the tie ring.
