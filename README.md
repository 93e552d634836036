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

`buffer_core` is drawn (`layout/buffer_core.tcl`) and passes drc and lvs, and `ctrl` is RTL routed by
the stock OpenROAD flow, whose SPICE view is generated from the routed netlist. Every bench of the models
configuration simulates the extracted core, with the other leaves as schematics. Each figure is the worst
over the corners of its row (tt 1.2 V 27 C, ss_cold 1.08 V 0 C, ff_hot 1.32 V 70 C) from one `make check`
run on a clean clone (`.ci/run`, 8 cores), in which both configurations ended in SIGNOFF PASS. "lucamux"
in the run column is `signoff run signoff/lucamux.toml` and "buffer_core" is `signoff run
signoff/buffer_core.toml`. The datasheet (`doc/datasheet.rst`) gives min, typ and max for every row.

| Row | Limit | Worst figure | Corner | View | Run |
|---|---|---|---|---|---|
| Function error, typical (function_tt) | 2 mV | 0.088 mV | tt | extracted | lucamux |
| Function error, every corner | 2 mV | 0.40 mV | ff_hot | extracted | lucamux |
| Buffer offset sigma, 30 seeds | 2 mV | 0.71 mV | tt | extracted | buffer_core, lucamux |
| Buffer offset sigma, stretch | 1 mV | 0.71 mV | tt | extracted | lucamux |
| Matched-pair difference in power-down | 10 mV | 0.055 mV | ff_hot | schematic and extracted | lucamux |
| Settling to 0.1%, 0.15 to 0.40 V | 2 us | 0.56 us | tt | extracted | lucamux |
| Settling to 0.1%, 0.40 to 0.15 V | 2 us | 0.59 us | ss_cold | extracted | lucamux |
| Wake-up to 0.1% | 5 us | 0.72 us | ss_cold | extracted | lucamux |
| Loop phase margin, 2 pF | 50 deg min | 65.5 deg | ff_hot | extracted | lucamux |
| Loop gain margin, 2 pF | 10 dB min | 16.0 dB | ss_cold | extracted | lucamux |
| Active supply current, bias included | 40 uA | 14.6 uA | tt | extracted | lucamux |
| Power-down supply current | 200 nA | 52.1 nA | ff_hot | extracted | lucamux |
| Pin leakage, 0 V to vdd, every mode | 5 nA | 2.02 nA | ff_hot | extracted | lucamux |
| Model settling against the transistors, channel switch and bias channel | 15% | 4.9% | ss_cold | model and extracted | lucamux |
| Logic bench failures | 0 | 0 | tt | RTL and model | lucamux |
| Unknown outputs after reset | 0 | 0 | tt | RTL | lucamux |
| Setup slack, slow and fast, 5% derate | 0 ns min | 59.0 ns | slow | routed netlist | lucamux |
| Hold slack, slow and fast, 5% derate | 0 ns min | 40.1 ns | fast | routed netlist | lucamux |
| Route violations | 0 | 0 | | routed layout | lucamux |

Rows of our own, beyond the specification, in the same run:

| Row | Limit | Worst figure | Corner | View | Run |
|---|---|---|---|---|---|
| Pin leakage, each of 30 mismatch samples of the worst pin states | 5 nA | 2.76 nA | ff_hot | extracted | lucamux |
| Settling to 0.1% after a switch away from a pin at vdd, to 0.15 V | 2 us | 1.78 us | ss_cold | extracted | lucamux |
| Settling to 0.1% after a switch away from a pin at 0 V, to 0.15 V | 2 us | 0.57 us | tt | extracted | lucamux |
| HBM tester into a short: peak, rise, decay | 1.2 to 1.48 A, 2 to 10 ns, 130 to 170 ns | 1.22 A, 8.6 ns, 150 ns | tt | tester alone | lucamux |
| ESD pad peak of esd_in over the kit's analog pad, worst of four zaps | 1 | 0.95 (positive against vss) | tt | esd_in schematic | lucamux |
| ESD rppd current per um over the kit pad's design point, worst of four zaps | 1 | 0.11 (positive against vdd) | tt | esd_in schematic | lucamux |
| Bias channel gain error, slope from 0.9 V to the top input against 2/9 | 1% | 0.18% | ff_hot | extracted | lucamux |
| Bias channel gain deviation sigma, 30 seeds | 0.3% | 0.12% | tt | extracted | lucamux |
| Settling to 0.1%, channel 0 at 0.15 V to the bias channel | 2 us | 0.68 us | ff_hot | extracted | lucamux |
| Settling to 0.1%, the bias channel to channel 0 at 0.15 V | 2 us | 0.59 us | ff_hot | extracted | lucamux |
| ebias current, selected, line at 1.98 V | 2.5 uA | 1.92 uA | ff_hot | extracted | lucamux |
| ebias current, unselected or powered down, 0 V to vdd_bias | 5 nA | 0.60 nA | ff_hot | extracted | lucamux |
| vdd_bias current in power-down | 50 nA | 3.1 nA | ff_hot | extracted | lucamux |
| Power sequence with vdd down: g4, t_in, line current | 100 mV, 10 mV, 5 nA | 0.17 mV, 2.4 mV, 0.44 nA | ss_cold, tt, ff_hot | extracted | lucamux |
| Device ratings over vdd or vdd_bias plus 50 mV: power-down, active, sequence | 1 | 0.975, 0.975, 0.992 | ff_hot, ff_hot, ss_cold | schematic and extracted, extracted, extracted | lucamux |
| ESD pad peak of esd_hv over the kit's analog pad, worst of four zaps on ebias | 1 | 0.95 (positive against vss) | tt | esd_hv schematic | lucamux |
| ESD rppd current per um of esd_hv over the kit pad's design point, worst of four zaps | 1 | 0.07 (positive against vdd_bias) | tt | esd_hv schematic | lucamux |

"Extracted" means the extracted `buffer_core` with `esd_in`, `esd_hv`, `ediv`, `lshv`, `tsw`, `bias` and
`buffer_out` as schematics; signoff's own table words every row of a models configuration as "on the schematic". The
offset bench of `signoff/buffer_core.toml` includes the schematics of `bias` and `buffer_out` from its
deck, which signoff notes as kit devices in no layout. The pd_pairs row takes the worse of the schematic
and the extracted netlist at each corner. The drawn core is 30.9 by 55.9 um (1727 um2), with 119 fF of
extracted wiring capacitance. Our own LU.b and wide-metal spacing check (`make layout-rules`) finds no
violation on its GDS, with the farthest N+ area 6.1 um from a substrate tie. All six planted faults are
caught: `pair_unit_miswire` by lvs, `drop_fb_pullup` by pd_pairs, `miller_cap` by settle_up, `sel_swap`
by the logic bench, `drop_esd_diodes` by esd_neg_vss_pad and `drop_vdd_detector` by bias_sequence_g4.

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

The power-down checker runs every boundary case of a corner as a point of one DC sweep a worker, each
point starting from the solution before it, and pushes only the matched nets that no closed switch
holds. With the bias channel a corner has 5832 cases (eight select codes, six tied inputs). In the
clean-clone run it took 43.4 to 45.6 s a corner for both views on 8 cores, with every candidate net held
by switches, and 31.6 to 38.7 s with the pull-up fault in, where `fb` is pushed in every case. Pinned to
two cores it took 64.6 to 71.9 s, and 85.2 to 116.6 s with the fault in.
The budget is 3 minutes a corner. CI prints the checker's counts and times after the configurations.

The railed-pin settling has the least margin of our own rows, at ss_cold, where most of its 1.78 us is
the buffer leaving the rail and slewing about 1 V, and the device rating of the sequence the least of the
channel's, 0.992 at ss_cold. `signoff/pending` lists a listed miss of the checker's tests (cascoded
mirrors, which lucamux does not use) and the drawings of `buffer_out` and `bias`. The crossings of the
ranges were run once on the schematic with `make crossings` and are in `doc/crossings.rst`; with the
channel in place only its gain bench was run there.

## Use

    make function         # the typical function bench
    make layout           # build/gds/buffer_core.gds from its Magic script
    make layout-picture   # doc/buffer_core_layout.png from the GDS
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
off. Both configurations end in SIGNOFF PASS today. One timed run of the whole CI (`.ci/run` on a clean
clone with an empty HOME, 8 cores) took 516 s, within the 15 minutes that we aim at. signoff took 211 s
for the rows of the models configuration and 164 s for its five planted faults. The OpenROAD flow on
`ctrl` takes about 30 s of the rest. The same run pinned to two cores (`taskset -c 0,1 bash .ci/run`,
clean clone, empty HOME) took 1246 s, within the 30 minutes that CI aims at, with 766 s for the rows and
318 s for the faults.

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
| `layout/` | `buffer_core.tcl`, the Magic script that draws the core from the kit's device generators |
| `benches/` | ngspice testbenches; `leak.sp` is written by `make_leak_deck.tcl`; the ESD zaps share `esd_zap.inc`, and their tester, supply clamp and reference pad are in `esd_environment.inc`, which the configuration includes; `datasheet.toml` with its decks, outside CI |
| `tools/` | `pdcheck.tcl`, the power-down stress-symmetry checker and the device ratings, with its netlist and group reading, its cases and decks, its results and report, and the ratings of testbench results in `pdcheck/`; `model_bench.tcl`, which fits the model to the buffer's and the bias channel's steps and judges it; `logic_bench.tcl`; `ctrl_spice.tcl`; `common.tcl`, the file and ngspice start-up procedures that both command benches share; `layout_rules.py`, LU.b and wide-metal spacing on a GDS; `layout_picture.py`; `datasheet_table.tcl` |
| `tests/` | tool tests, their netlists in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the models configuration, the analog configuration of `buffer_core`, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, outside CI |
| `plots/` | decks, gnuplot scripts and the generator of the datasheet's curves (`make plots`) |
| `doc/` | datasheet, design review table, design failures, crossings, input path note, pictures |
