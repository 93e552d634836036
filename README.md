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
 in3 ─[esd_in]─┘   unselected middle       pair, mirrors,  CS, Cc, Rz,  │
                   nodes shunted to out    PD switches     PD switches  │
                                      fb ◄── series switch ◄────────────┘
 ibias ──[bias]── iref ──► PMOS mirror of buffer_core
 en, sel1, sel0 ──[ctrl]── on0..3, on_b0..3, pd, pd_b
```

The supply is 1.08 to 1.32 V from 0 to 70 C. The input range is 0.15 to 0.40 V, and each channel is
driven through 10 kOhm.

## Results

The first cut is built as transistors throughout and simulated on the schematic (no block is drawn yet).
Every figure is the worst over the corners of its row, from `make check`, which runs
`signoff run signoff/lucamux.toml` (tt 1.2 V 27 C, ss_cold 1.08 V 0 C, ff_hot 1.32 V 70 C).

| Row | Limit | Worst figure | Corner | View |
|---|---|---|---|---|
| Function error, typical (function_tt) | 2 mV | 0.12 mV | tt | schematic |
| Function error, every corner | 2 mV | 0.29 mV | ff_hot | schematic |
| Buffer offset sigma, 30 seeds | 2 mV | 1.13 mV | tt | schematic |
| Buffer offset sigma, stretch | 1 mV | 1.13 mV, missed | tt | schematic |
| Matched-pair difference in power-down | 10 mV | 0.041 mV | ff_hot | schematic |
| Settling to 0.1%, 0.15 to 0.40 V | 2 us | 0.65 us | ss_cold | schematic |
| Settling to 0.1%, 0.40 to 0.15 V | 2 us | 0.65 us | ss_cold | schematic |
| Wake-up to 0.1% | 5 us | 0.69 us | ss_cold | schematic |
| Loop phase margin, 2 pF | 50 deg min | 72.5 deg | ff_hot | schematic |
| Loop gain margin, 2 pF | 10 dB min | 15.3 dB | ss_cold | schematic |
| Active supply current, bias included | 40 uA | 14.6 uA | tt | schematic |
| Power-down supply current | 200 nA | 33.1 nA | ff_hot | schematic |
| Pin leakage, 0 V to vdd, every mode | 5 nA | 3.27 nA | ff_hot | schematic |

The model, logic and flow rows are not built yet, and neither is the layout of `buffer_core`, so the
offset, settling and power-down rows are still judged on the schematic. `signoff/pending` lists every
open item. The crossings of the ranges (sf at 1.08 V and 70 C among them) were run once with
`make crossings` and are in `doc/crossings.rst`. The ESD strength of the pad cell is not verified, since
no ESD pulse bench exists yet.

## Use

    make function     # the typical function bench
    make check        # every check: netlists, checker tests, signoff run (what CI runs)

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice,
xschem, tclsh, make and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is
signed off. Today `make check` ends in SIGNOFF OPEN, because the items of `signoff/pending` are not done.
One timed run of the whole CI (`.ci/run` on a clean clone, 8 cores) took 210 s, within the 30 minutes that CI aims at. No run on a 2-core machine has been timed.

## Ports

| Port | Direction | Function |
|---|---|---|
| in0 to in3 | analog in | channel pins, 0.15 to 0.40 V |
| out | analog out | buffer output, loaded by the ADC's 2 pF |
| ibias | current in | bench reference, 2 uA into the pin while active, stopped in power-down |
| en | digital in | 1 active, 0 power-down |
| sel1, sel0 | digital in | selected channel |
| vdd, vss | supply | 1.08 to 1.32 V |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `esd_in`, `tsw`, `bias`, `buffer_core`, `buffer_out` |
| `spice/` | levels above: `mux4`, `buffer`, `ctrl`, `lucamux`, and the matched groups of the power-down checker |
| `benches/` | ngspice testbenches; `leak.sp` is written by `make_leak_deck.py` |
| `tools/` | `pdcheck.tcl`, the power-down stress-symmetry checker |
| `tests/` | checker tests, their netlists in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, outside CI |
| `doc/` | design review table, design failures, crossings, input path note |
