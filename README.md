# lucamux

lucamux is the four-channel analog input path of a wearable biopotential sensor chip in IHP SG13G2. Each
pin has a two-stage ESD cell, a T-switch 4:1 multiplexer selects one channel, and a Miller-compensated
two-stage buffer drives the 2 pF sampling capacitor of the chip's ADC. The chip spends most of its life
powered down, so the power-down is stress-symmetric: switches pull both input-pair gates to vdd, the pair
common source and both load-mirror drains to vss, and open the feedback leg, so every matched pair sees
equal terminal voltages whatever the pins do and ageing cannot build offset.

```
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
```
The supply is 1.08 to 1.32 V from 0 to 70 C. The input range is 0.15 to 0.40 V, and each channel is
driven through 10 kOhm. A fifth channel reads the chip's electrode-bias line in the 1.8 V domain
`vdd_bias` through a 2/9 divider, with its switches at the divider's low end and a level shifter whose
detector of vdd holds the channel off while vdd is down.

## Results

`buffer_core`, `buffer_out` and `bias` are drawn (`layout/*.tcl`) and pass drc and lvs in their own
analog configurations, and `ctrl` is RTL routed by the stock OpenROAD flow, whose SPICE view is generated
from the routed netlist. Every bench of the models configuration simulates those three leaves extracted,
with `esd_in`, `esd_hv`, `ediv`, `lshv` and `tsw` as schematics, and the view column names the leaves
that each figure saw extracted. Each figure is the worst over the corners of its row (tt 1.2 V 27 C,
ss_cold 1.08 V 0 C, ff_hot 1.32 V 70 C) from one `make check` run on a clean clone (`.ci/run`, 8 cores),
in which all four configurations ended in SIGNOFF PASS. The run column names the configuration, so
"lucamux" is `signoff run signoff/lucamux.toml`. The datasheet (`doc/datasheet.rst`) gives min, typ and
max for every row.

| Row | Limit | Worst figure | Corner | View | Run |
|---|---|---|---|---|---|
| Function error, typical (function_tt) | 2 mV | 0.081 mV | tt | buffer_core, buffer_out, bias extracted | lucamux |
| Function error, every corner | 2 mV | 0.39 mV | ff_hot | buffer_core, buffer_out, bias extracted | lucamux |
| Buffer offset sigma, 30 seeds | 2 mV | 0.73 mV, 0.74 mV | tt | buffer_core extracted; buffer_core, buffer_out, bias extracted | buffer_core; lucamux |
| Buffer offset sigma, stretch | 1 mV | 0.74 mV | tt | buffer_core, buffer_out, bias extracted | lucamux |
| Matched-pair difference in power-down | 10 mV | 0.055 mV | ff_hot | schematic, and buffer_core, buffer_out, bias extracted | lucamux |
| Settling to 0.1%, 0.15 to 0.40 V | 2 us | 0.54 us | tt | buffer_core, buffer_out, bias extracted | lucamux |
| Settling to 0.1%, 0.40 to 0.15 V | 2 us | 0.60 us | ff_hot | buffer_core, buffer_out, bias extracted | lucamux |
| Wake-up to 0.1% | 5 us | 0.72 us | ss_cold | buffer_core, buffer_out, bias extracted | lucamux |
| Loop phase margin, 2 pF | 50 deg min | 65.4 deg | ff_hot | buffer_core, buffer_out, bias extracted | lucamux |
| Loop gain margin, 2 pF | 10 dB min | 15.6 dB | ss_cold | buffer_core, buffer_out, bias extracted | lucamux |
| Active supply current, bias included | 40 uA | 15.1 uA | tt | buffer_core, buffer_out, bias extracted | lucamux |
| Power-down supply current | 200 nA | 52.1 nA | ff_hot | buffer_core, buffer_out, bias extracted | lucamux |
| Pin leakage, 0 V to vdd, every mode | 5 nA | 2.01 nA | ff_hot | buffer_core, buffer_out, bias extracted | lucamux |
| Model settling against the transistors, channel switch and bias channel | 15% | 4.5% | ss_cold | model, and buffer_core, buffer_out, bias extracted | lucamux |
| Logic bench failures | 0 | 0 | tt | RTL and model | lucamux |
| Unknown outputs after reset | 0 | 0 | tt | RTL | lucamux |
| Setup slack, slow and fast, 5% derate | 0 ns min | 59.1 ns | slow | routed netlist | lucamux |
| Hold slack, slow and fast, 5% derate | 0 ns min | 40.1 ns | fast | routed netlist | lucamux |
| Route violations | 0 | 0 | | routed layout | lucamux |

Rows of our own, beyond the specification, in the same run:

| Row | Limit | Worst figure | Corner | View | Run |
|---|---|---|---|---|---|
| Pin leakage, each of 30 mismatch samples of the worst pin states | 5 nA | 2.76 nA | ff_hot | buffer_core, buffer_out, bias extracted | lucamux |
| Settling to 0.1% after a switch away from a pin at vdd, to 0.15 V | 2 us | 1.61 us | ss_cold | buffer_core, buffer_out, bias extracted | lucamux |
| Settling to 0.1% after a switch away from a pin at 0 V, to 0.15 V | 2 us | 0.55 us | ff_hot | buffer_core, buffer_out, bias extracted | lucamux |
| HBM tester into a short: peak, rise, decay | 1.2 to 1.48 A, 2 to 10 ns, 130 to 170 ns | 1.22 A, 8.6 ns, 150 ns | tt | tester alone | lucamux |
| ESD pad peak of esd_in over the kit's analog pad, worst of four zaps | 1 | 0.95 (positive against vss) | tt | esd_in schematic; buffer_core, buffer_out, bias extracted | lucamux |
| ESD rppd current per um over the kit pad's design point, worst of four zaps | 1 | 0.11 (positive against vdd) | tt | esd_in schematic; buffer_core, buffer_out, bias extracted | lucamux |
| Bias channel gain error, slope from 0.9 V to the top input against 2/9 | 1% | 0.18% | ff_hot | buffer_core, buffer_out, bias extracted | lucamux |
| Bias channel gain deviation sigma, 30 seeds | 0.3% | 0.12% | tt | buffer_core, buffer_out, bias extracted | lucamux |
| Settling to 0.1%, channel 0 at 0.15 V to the bias channel | 2 us | 0.69 us | ff_hot | buffer_core, buffer_out, bias extracted | lucamux |
| Settling to 0.1%, the bias channel to channel 0 at 0.15 V | 2 us | 0.60 us | ff_hot | buffer_core, buffer_out, bias extracted | lucamux |
| ebias current, selected, line at 1.98 V | 2.5 uA | 1.92 uA | ff_hot | buffer_core, buffer_out, bias extracted | lucamux |
| ebias current, unselected or powered down, 0 V to vdd_bias | 5 nA | 0.60 nA | ff_hot | buffer_core, buffer_out, bias extracted | lucamux |
| vdd_bias current in power-down | 50 nA | 3.1 nA | ff_hot | buffer_core, buffer_out, bias extracted | lucamux |
| Power sequence with vdd down: g4, t_in, line current | 100 mV, 10 mV, 5 nA | 0.17 mV, 2.4 mV, 0.44 nA | ss_cold, tt, ff_hot | buffer_core, buffer_out, bias extracted | lucamux |
| Device ratings over vdd or vdd_bias plus 50 mV: power-down, active, sequence | 1 | 0.975, 0.975, 0.992 | ff_hot, ff_hot, ss_cold | power-down: schematic, and buffer_core, buffer_out, bias extracted; active and sequence: buffer_core, buffer_out, bias extracted | lucamux |
| ESD pad peak of esd_hv over the kit's analog pad, worst of four zaps on ebias | 1 | 0.95 (positive against vss) | tt | esd_hv schematic; buffer_core, buffer_out, bias extracted | lucamux |
| ESD rppd current per um of esd_hv over the kit pad's design point, worst of four zaps | 1 | 0.07 (positive against vdd_bias) | tt | esd_hv schematic; buffer_core, buffer_out, bias extracted | lucamux |
| Loop phase margin of the extracted buffer_out alone, 2 pF | 50 deg min | 65.8 deg | ff_hot | buffer_out extracted | buffer_out |
| Bias mirror, iref against 1.25 x ibias, mean and 3 sigma of 30 seeds | -15 to 15% | -1.8 to 7.7% | ss_cold, ff_hot | bias extracted | bias |

signoff's own table words every row of a models configuration as "on the schematic", although three
leaves are extracted there. The offset bench of `signoff/buffer_core.toml` and the stability bench of
`signoff/buffer_out.toml` include the schematics of the leaves that their configuration does not list,
which signoff notes as kit devices in no layout. The pd_pairs row takes the worse of the schematic and
the extracted netlist at each corner. The bias mirror is 4:5, so it sinks 2.5 uA from the buffer for
the 2 uA of the bench reference. Its own row is the error against that ratio, and its worst sample
over 3 sigma is 7.7% high at ff_hot.

| Drawn leaf | Size | Area | Extracted wiring | Farthest N+ from a substrate tie |
|---|---|---|---|---|
| `buffer_core` | 30.9 by 55.9 um | 1727 um2 | 119 fF | 6.1 um |
| `buffer_out` | 47.5 by 41.3 um | 1960 um2 | 35.5 fF | 2.3 um |
| `bias` | 24.3 by 13.5 um | 328 um2 | 25.6 fF | 5.9 um |

Our own LU.b and wide-metal spacing check (`make layout-rules`) finds no violation on the three GDS
files. All seven planted faults are caught: `pair_unit_miswire` by the lvs of `buffer_core`,
`bias_unit_miswire` by the lvs of `bias`, `drop_fb_pullup` by pd_pairs, `miller_cap` (schematic and
layout) by settle_up, `sel_swap` by the logic bench, `drop_esd_diodes` by esd_neg_vss_pad and
`drop_vdd_detector` by bias_sequence_g4.

The pad cell `esd_in` carries a 2 kV human-body-model pulse through two of the kit's ESD diodes to each
rail, beside 100 um hv MOS clamps, and the ESD benches judge it against the kit's own analog pad in the
same run. SPICE has no snapback or failure model, so the benches compare the two cells under the same
models and do not show that a clamp survives. The figures assume one kit-style supply clamp and 100 pF
of decoupling between vdd and vss (datasheet, ESD). The two zaps that cross into the other rail put 7.1
to 7.5 V across vdd and vss, the supply clamp's own limit, which a chip that uses lucamux must size for.

The electrode-bias channel reads a line of 0.675 to 1.8 V through a divider of 2/9, so its rows are its
own: the gain is the slope between 0.9 V and the top input (the lower of 1.8 V and vdd_bias), which
leaves the buffer's offset out, and the power sequence holds the channel off with vdd down. With en low
or another channel selected it is judged while vdd is below 1.08 V. With the bias channel selected it is
judged below 0.5 V, the threshold of `ctrl`'s lv devices, because no detector can hold a selected channel
off up to 1.08 V and still let it work at ss_cold, whose supply is 1.08 V. The detector releases at 0.69
to 0.71 V (datasheet, electrode-bias channel). The device ratings hold every lv device to vdd and every hv
device to vdd_bias plus 50 mV: in all power-down cases, at the DC operating points of every active state,
and at every time point of the sequence.

The power-down checker reads the devices, their sizes and the standard cells from ngspice's own expansion
of the netlist (`listing e`), and of the netlist text it reads only the top cell's ports. It runs every
boundary case of a corner as a point of one DC sweep a worker, each point starting from the solution
before it, and pushes only the matched nets that no closed switch holds. With the bias channel a corner
has 5832 cases (eight select codes, six tied inputs). In the clean-clone run it took 50.6 to 54.2 s a
corner for both views on 8 cores, with every candidate net held by switches, and 38.1 to 40.6 s with the
pull-up fault in, where `fb` is pushed in every case. Pinned to two cores it took 67.8 to 73.7 s, and
93.3 to 128.6 s with the fault in.
The budget is 3 minutes a corner. CI prints the checker's counts and times after the configurations.

The railed-pin settling has the least margin of our own rows, at ss_cold, where most of its 1.61 us is
the buffer leaving the rail and slewing about 1 V, and the device rating of the sequence the least of the
channel's, 0.992 at ss_cold. `signoff/pending` lists a listed miss of the checker's tests (cascoded
mirrors, which lucamux does not use). The crossings of the ranges were run once on the schematic with
`make crossings` and are in `doc/crossings.rst`. That run came before the bias channel, the drawn
`buffer_out` and `bias` and the 4:5 bias mirror, and of the channel's benches only the gain bench was run
there since.

## Use

    make function         # the typical function bench
    make layout           # build/gds/CELL.gds of buffer_core, buffer_out and bias from their Magic scripts
    make layout-picture   # doc/CELL_layout.png from each GDS
    make shares           # power-down current by device, on the schematic
    make crossings        # the crossing corners, on the schematic
    make flow             # the stock OpenROAD flow on ctrl, in build/flow
    make ctrl-spice       # spice/ctrl.spice from the routed netlist
    make rtl-sim          # the logic bench in Icarus
    make plots            # the datasheet's curves and schematic pictures
    make datasheet-table  # the datasheet's row table from the last make check
    make check            # netlists, layout, flow, tool tests, layout rules, signoff run on every configuration

`make check` is what CI runs, and fails if any configuration fails. The project needs `signoff`, the
sign-off command installed on the machine, together with ngspice, xschem, Magic, Icarus Verilog, Yosys,
OpenROAD with its flow scripts in `$FLOW_HOME`, tclsh, make, KLayout's Python module and the IHP SG13G2
kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed
off. All four configurations end in SIGNOFF PASS today. One timed run of the whole CI (`.ci/run` on a
clean clone with an empty HOME, 8 cores) took 585 s, within the 15 minutes that we aim at. signoff took
246 s for the rows of the models configuration and 175 s for its five planted faults, and the three
analog configurations about 10 s each. The same run pinned to two cores (`taskset -c 0,1 bash .ci/run`,
clean clone, empty HOME) took 1439 s, within the 30 minutes that CI aims at, with 853 s for the rows and
343 s for the faults.

## Ports

| Port | Direction | Function |
|---|---|---|
| in0 to in3 | analog in | channel pins, 0.15 to 0.40 V |
| ebias | analog in | electrode-bias line, 0 V to vdd_bias, read from 0.675 to 1.8 V |
| out | analog out | buffer output, loaded by the ADC's 2 pF |
| ibias | current in | bench reference, 2 uA into the pin while active, stopped in power-down |
| en | digital in | 1 active, 0 power-down |
| sel2, sel1, sel0 | digital in | selected channel: 0xx channel 0 to 3, 1xx the electrode-bias channel |
| vdd, vss | supply | 1.08 to 1.32 V |
| vdd_bias | supply | 1.62 to 1.98 V, may be up while vdd is off |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `esd_in`, `esd_hv`, `ediv`, `lshv`, `tsw`, `bias`, `buffer_core`, `buffer_out` |
| `spice/` | levels above: `mux4`, `buffer`, `lucamux`; `ctrl`, generated from the routed netlist; the matched groups of the power-down checker |
| `rtl/`, `tb/` | `ctrl` in SystemVerilog and its Icarus testbench around the model |
| `flow/` | the script and settings that run the stock OpenROAD flow on `ctrl`, and the reader of its reports |
| `model/` | the real-number SystemVerilog model of the path and its testbenches |
| `layout/` | `buffer_core.tcl`, `buffer_out.tcl` and `bias.tcl`, the Magic scripts that draw those leaves from the kit's device generators, and `common.tcl`, the drawing procedures that they share |
| `benches/` | ngspice testbenches; `leak.sp` is written by `make_leak_deck.tcl`; the ESD zaps share `esd_zap.inc`, and their tester, supply clamp and reference pad are in `esd_environment.inc`, which the configuration includes; `datasheet.toml` with its decks, outside CI |
| `tools/` | `pdcheck.tcl`, the power-down stress-symmetry checker and the device ratings, with its reading of ngspice's netlist expansion and of the group list, its cases and decks, its results and report, and the ratings of testbench results in `pdcheck/`; `model_bench.tcl`, which fits the model to the buffer's and the bias channel's steps and judges it; `logic_bench.tcl`; `ctrl_spice.tcl`; `common.tcl`, the file and ngspice start-up procedures that both command benches share; `layout_rules.py`, LU.b and wide-metal spacing on a GDS; `layout_picture.py`; `datasheet_table.tcl` |
| `tests/` | tool tests, their netlists in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the models configuration, the analog configurations of `buffer_core`, `buffer_out` and `bias`, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, outside CI |
| `plots/` | decks, gnuplot scripts and the generator of the datasheet's curves (`make plots`) |
| `doc/` | datasheet, design review table, design failures, crossings, input path note, pictures |
