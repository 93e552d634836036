# Input path: esd_in, tsw and mux4

Each pin enters through `esd_in`, a two-stage clamp, and then one channel of `mux4`, a T-switch (`tsw`) that
connects the pad side to the buffer input `inp`. The four channels share `inp` and the buffer output `out`.
All figures below are from the schematic netlists (`make netlists`), simulated with ngspice as transients.

## esd_in

| Device | Type | W/L (um) | Connection | Reason |
|---|---|---|---|---|
| D1, D2 | diodevdd_2kv | kit cell | pad to vdd | pulse path; one diode of each kind left the pad 2.4 V above the kit's analog pad at 1.2 A |
| D3, D4 | diodevss_2kv | kit cell | vss to pad | pulse path, as D1 and D2 |
| M1 | sg13_hv_nmos, ng=10 | 100/0.45 | pad to vss, gate and source at vss | primary beside the diodes, 0.30 nA at ff_hot with the pin at vdd |
| M2 | sg13_hv_pmos, ng=10 | 100/0.4 | pad to vdd, gate and source at vdd | primary beside the diodes, 0.51 nA at ff_hot with the pin at 0 V |
| R1 | rppd | 2/15 | pad to core | 2.0 kOhm nominal, 1.3 mA/um with 5 V across it |
| M3, M4 | sg13_lv_nmos | 0.3/0.13 each | core to vss, two in series, gates at vss | secondary, 0.07 nA at ff_hot |
| M5, M6 | sg13_lv_pmos | 0.3/0.13 each | core to vdd, two in series, gates at vdd | secondary, 0.29 nA at ff_hot |

The kit's ESD diodes carry the pulse, since the kit's MOS junctions grow only linearly past a few mA a
device, and the hv primaries stay as the specification asks, at a width set by leakage. The secondaries are
stacked because a single minimum device spreads its off-current over more than a decade under local
mismatch, and a longer one leaks more in this kit. The ESD benches judge the cell against the kit's analog
pad (see the datasheet). The cell's history is in `doc/failures.rst`.

## tsw

| Device | Type | W/L (um) | Connection | Reason |
|---|---|---|---|---|
| M1 | sg13_lv_nmos | 1/0.13 | pin to mid, gate `on` | 7.5 kOhm at ss_cold with 0.40 V in, 1.1 nA off at ff_hot |
| M2 | sg13_lv_pmos | 0.15/0.5 | pin to mid, gate `on_b` | below threshold over 0.15 to 0.40 V, long for low leakage |
| M3 | sg13_lv_nmos | 1/0.13 | mid to inp, gate `on` | as M1 |
| M4 | sg13_lv_pmos | 0.15/0.5 | mid to inp, gate `on_b` | as M2 |
| M5 | sg13_lv_nmos | 0.15/0.13 | mid to out, gate `on_b` | shunt, carries only the outer leakage |

When a channel is off, M5 ties `mid` to `out`, so the inner switch sees only `inp` minus `out` of the buffer.
M5 is an NMOS because `out` stays between 0.15 and 0.40 V when active and sits at vss in power-down. When the
selected pin is at vdd, `out` follows it and M5 is off (its gate and source are both at vdd), so `mid` floats
at about 1.1 V, set by the outer and shunt leakage. Wire loads are estimates (`cw*`, 2 to 20 fF).

`mux4` (spice/mux4.spice) contains four `tsw` on common `inp` and `out`.

## Leakage at ff_hot

The budget is 5 nA per pin and the design target is 3.5 nA. Device off-currents at ff_hot (mos_ff, 70 C,
Vds = 1.32 V, Vgs = 0) from a transient of single devices:

| Device | W/L (um) | Off-current (nA) |
|---|---|---|
| lv NMOS | 0.15/0.13 | 0.29 |
| lv NMOS | 1/0.13 | 1.08 |
| lv NMOS | 2/0.13 | 2.50 |
| lv NMOS, Vds = 0.1 V | 1/0.13 | 0.27 |
| lv PMOS | 0.15/0.13 | 0.40 |
| lv PMOS | 0.15/0.5 | 0.07 |
| hv NMOS | 10/0.45 | 0.030 |
| hv PMOS | 10/0.4 | 0.051 |

The per-device table below belongs to the first cut of `esd_in` (500 and 360 um primaries, one 0.15/0.13 um
secondary each way, 1.5 kOhm), and is kept because the switch shares in it still hold. The per-device pin currents were taken from a deck with four `esd_in` and one `mux4`, where an ammeter was
placed in series with every device terminal on the pad, core and pin nodes. The pad was driven directly in
steps of vdd/4 held 4 us, and each current is the average over the last 1.5 us of a step. `out` came from an
ideal follower of `inp` (or was forced to vss with `inp` at vdd in power-down). That deck is not kept in the
repository. Magnitudes in nA:

| Case | Pin | hv PMOS | hv NMOS | lv PMOS | lv NMOS | outer NMOS | outer PMOS | Pin total |
|---|---|---|---|---|---|---|---|---|
| unselected, selected pin at 0 V | 0 V | 1.85 | 0 | 0.40 | 0 | 0 | 0 | 2.25 |
| unselected, selected pin at 0 V | vdd | 0 | 1.52 | 0 | 0.29 | 1.08 | 0.07 | 2.96 |
| unselected, selected pin at vdd | 0 V | 1.85 | 0 | 0.40 | 0 | 0.94 | 0 | 3.19 |
| unselected, selected pin at vdd | vdd | 0 | 1.52 | 0 | 0.29 | 0.01 | 0.01 | 1.83 |
| selected | 0 V | 1.85 | 0 | 0.40 | 0 | 0.56 | 0 | 2.81 |
| selected | vdd | 0 | 1.52 | 0 | 0.29 | 0 | 0.27 | 2.08 |
| powered down | 0 V | 1.85 | 0 | 0.40 | 0 | 0 | 0 | 2.25 |
| powered down | vdd | 0 | 1.52 | 0 | 0.29 | 1.08 | 0.07 | 2.96 |

The hv primaries take 1.85 nA and 1.52 nA, which is what remains of the 3.5 nA target after the switch and
the secondaries. Some entries need a remark:

- With the selected pin at vdd and an unselected pin at 0 V, the outer NMOS of the unselected channel has
  1.09 V across it (its `mid` is lifted with `out`) and leaks 0.94 nA. This is the worst case of the table.
- The 0.56 nA through a selected switch at 0 V is gate current of its two NMOS halves (0.28 nA each at
  Vgs = 1.32 V). It flows out of the pin and vanishes as the pin rises.
- With the selected pin at vdd, the selected switch carries 0.23 nA of junction and gate-induced drain
  leakage of the three unselected inner NMOS halves on `inp`. Shifting `out` 0.2 V below `inp` moved no
  entry by more than 0.06 nA, so buffer headroom at the rails does not matter here.

## Settling

A channel switch from 0.15 V to 0.40 V at ss_cold, with 10 kOhm sources, the four `esd_in`, `mux4`, 0.3 pF
on `inp` and an ideal follower for `out`, settles `inp` to 0.25 mV (0.1% of the step) in 65 ns. The switch
and R1 add about 16 kOhm to the 10 kOhm source at 0.40 V.

## Leakage testbench

`benches/leak.sp`, written by `benches/make_leak_deck.tcl`, drives the top with every pin through 10 kOhm, the controls through `sg13g2_buf_1`, 2 uA
into `ibias` while active and 2 pF on `out`. The pins step through 0, vdd/4, vdd/2, 3vdd/4 and vdd, each
held 10 us, and every pin current is averaged over the last 4 us of each step. The phases are channel 0
selected with its pin at 0 V, at vdd and swept, the same with channel 3 selected, and power-down with every
pin swept. Besides `i_pin_max_na`, it prints the largest magnitude for each pin role.

Run `signoff sim signoff/lucamux.toml leak --corner ff_hot` (the resized `esd_in` schematic with the
extracted core):

| Figure | nA |
|---|---|
| i_pin_max_na | 1.91 |
| i_selected_max_na | 1.91 |
| i_unselected_sel_low_max_na | 1.12 |
| i_unselected_sel_high_max_na | 1.75 |
| i_unselected_sel_swept_max_na | 1.75 |
| i_powerdown_max_na | 1.53 |

The largest current is at a selected pin held at 0 V: the hv PMOS primary (0.51 nA), the stacked lv PMOS
(0.29 nA), and 0.96 nA through the selected switch, which is gate current of its NMOS halves and the
leakage of the unselected inner switches on `inp`. In power-down with the pin at vdd, the outer NMOS of
the channel carries 1.07 nA of the 1.53 nA. The first cut of the cell read 3.27 nA here on the schematic.

The `leak_mismatch` testbench holds the worst pin states of this one (power-down at vdd, selected at 0 V,
unselected at vdd and at 0 V beside a selected pin at 0 V, and unselected at 0 V beside a selected pin
at vdd) for 4 us each, and CI runs it on 30 fixed-seed mismatch samples at ff_hot.
The leak testbench also prints the share of each pad and outer-switch device of pin 0, at 0 V unselected
beside a selected pin at vdd, at 0 V selected, and at vdd powered down (`share_unselected_*_na`,
`share_selected_*_na`, `share_powerdown_*_na`).

## Power-down current by device

The powerdown testbench measures only the supply and pin currents, so it runs unchanged on the extracted
core. The split by device comes from `benches/powerdown_shares.sp`, the same testbench with device probes,
which `make shares` runs on the schematic (`signoff sim benches/datasheet.toml shares --schematic`) at tt and
ff_hot. The shares are taken with every pin at 0 V (8 to 9 us). Currents in nA, for the whole path
(four pads and four switches):

| Share | tt | ff_hot |
|---|---|---|
| PMOS reference `MPR` | 0.008 | 0.31 |
| tail `MPT` | 0.008 | 0.31 |
| CS-stage source, three units | 0.024 | 0.92 |
| link switch `MLINK` | 0.001 | 0.05 |
| feedback series switch `MSER` | 0.025 | 1.08 |
| ESD clamps, hv PMOS and stacked lv PMOS of four pads | 0.039 | 3.18 |
| inner mux switches of four channels | 0.10 | 4.57 |
| rest: `ctrl`, the bias cell and every device not listed | 1.46 | 38.5 |
| total supply current | 1.67 | 48.9 |

At ff_hot the devices not split out, the routed `ctrl` first among them, carry most of the current. The
resized pad cell takes 3.2 nA where the first cut took 8.9 nA. The buffer's PMOS mirror takes 1.6 nA,
since `pg` is pulled to vdd and every device on it has zero Vsg.
