.include ../spice/lucamux.spice

* The kit's IO cells take their substrate from sub!, here the reference chip's vss
.global sub!

* DEVICE UNDER TEST, the rest of lucamux unpowered and its other pins open
* Each deck ties the tester to the zapped pin through vpin and names that pin in the variable pin.
xhbm tester hbm_tester vzap={vzap}
xdut in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias vss lucamux
cadc out vss 2p
* The supply clamp of either chip models sg13g2_IOPadVdd without the gate antenna diode that stalls
* the zap, and at the width of the kit's CDL, which its SPICE netlist lacks. Each supply domain has one.
xrails vdd vss chip_rails
xrails_bias vdd_bias vss chip_rails

* REFERENCE, the kit's analog pad on a chip of its own
xhbm_ref tester_ref hbm_tester vzap={vzap}
vpin_ref tester_ref pad_ref 0
xref pad_ref core_ref vdd_ref vss_ref ref_pad
xrails_ref vdd_ref vss_ref chip_rails
vsub sub! vss_ref 0

* Steps are capped at 1 ns. Over the rise the truncation error keeps them near 50 ps (184 points in the
* first 10 ns at tt), and the figures agree with 50 ps steps throughout to 0.02%.
.tran 50p 600n 0 1n uic

.control
* PAD CELL DEVICES, by the zapped pin, names and drawn widths as in the esd_in and esd_hv schematics
* Their diodes are not probed, so that the bench still runs with them taken out.
strcmp pin_vs_in0 $pin in0
strcmp pin_vs_ebias $pin ebias
if $pin_vs_in0 = 0
  set e_core = xdut.p0
  set e_rail = vdd
  set e_res = n.xdut.xesd0.xr1.nr1
  set e_res_w_um = 2
  set e_prim_n = n.xdut.xesd0.xm1.nsg13_hv_nmos
  set e_prim_n_w_um = 100
  set e_prim_p = n.xdut.xesd0.xm2.nsg13_hv_pmos
  set e_prim_p_w_um = 100
  set e_sec_n = n.xdut.xesd0.xm3.nsg13_lv_nmos
  set e_sec_n_w_um = 0.3
  set e_sec_p = n.xdut.xesd0.xm5.nsg13_lv_pmos
  set e_sec_p_w_um = 0.3
end
if $pin_vs_ebias = 0
  set e_core = xdut.pad_b
  set e_rail = vdd_bias
  set e_res = n.xdut.xesd4.xr1.nr1
  set e_res_w_um = 2
  set e_prim_n = n.xdut.xesd4.xm1.nsg13_hv_nmos
  set e_prim_n_w_um = 100
  set e_prim_p = n.xdut.xesd4.xm2.nsg13_hv_pmos
  set e_prim_p_w_um = 100
  set e_sec_n = n.xdut.xesd4.xm3.nsg13_hv_nmos
  set e_sec_n_w_um = 2
  set e_sec_p = n.xdut.xesd4.xm4.nsg13_hv_pmos
  set e_sec_p_w_um = 2
end

* REFERENCE DEVICES, one finger of each clamp
set r_res = n.xref.xsecond.xr.nr1
set r_prim_n = n.xref.xnclamp.xclamp_g1.nsg13_hv_nmos
set r_prim_n_w_um = 4.4
set r_prim_p = n.xref.xpclamp.xclamp_g1_r0.nsg13_hv_pmos
set r_prim_p_w_um = 6.66

save v($pin) v($e_core) v($e_rail) v(vss) i(vpin) v(pad_ref) v(core_ref) v(vdd_ref) v(vss_ref) i(vpin_ref)
save @{$e_res}[ibody] @{$r_res}[ibody]
save @{$e_prim_n}[ide] @{$e_prim_n}[ise] @{$e_prim_p}[ide] @{$e_prim_p}[ise]
save @{$e_sec_n}[ide] @{$e_sec_n}[ise] @{$e_sec_p}[ide] @{$e_sec_p}[ise]
save @{$r_prim_n}[ide] @{$r_prim_n}[ise] @{$r_prim_p}[ide] @{$r_prim_p}[ise]
save @d.xref.xdvdd.diodevdd_2kv[id] @d.xref.xdvss.diodevss_2kv[id]
save @d.xref.xsecond.xdn.d1[id] @d.xref.xsecond.xdn.d2[id] @d.xref.xsecond.xdn.d3[id]
save @d.xref.xsecond.xdp.d1[id] @d.xref.xsecond.xdp.d2[id] @d.xref.xsecond.xdp.d3[id]

* The kit's darea model breaks down below 0 V in ngspice (nbv = 48.9), so its current jumps at -3 vt,
* and its 700 ns transit time turns the jump into a charge step that stalls the zap. Its transit time
* is set to 0. Only the reference's secondary uses it, behind 110 kOhm of series resistance.
altermod darea tt=0
run

* PSP gives its terminal currents in its own drain-source order, which turns with the sign of vds,
* so the current at a clamp's pad side is the larger of ide and ise.
define larger(a, b) (a + b + abs(a - b)) / 2
define peak(a) vecmax(abs(a))

* VOLTAGES, each pad against the grounded rail
* For ebias, vdd in a figure's name stands for vdd_bias, the supply of its pad cell.
let e_pad_v = peak(v($pin))
let r_pad_v = peak(v(pad_ref))
let e_core_vss_v = peak(v($e_core) - v(vss))
let e_core_vdd_v = peak(v($e_core) - v($e_rail))
let r_core_vss_v = peak(v(core_ref) - v(vss_ref))
let r_core_vdd_v = peak(v(core_ref) - v(vdd_ref))
let e_rails_v = peak(v($e_rail) - v(vss))
let r_rails_v = peak(v(vdd_ref) - v(vss_ref))
let e_pin_a = peak(i(vpin))
let r_pin_a = peak(i(vpin_ref))

* SERIES RESISTORS, mA per um
let e_res_ma_um = peak(@{$e_res}[ibody]) / $e_res_w_um * 1e3
let r_res_ma_um = peak(@{$r_res}[ibody]) * 1e3

* CLAMPS, mA per um
let e_prim_n_ma_um = larger(peak(@{$e_prim_n}[ide]), peak(@{$e_prim_n}[ise])) / $e_prim_n_w_um * 1e3
let e_prim_p_ma_um = larger(peak(@{$e_prim_p}[ide]), peak(@{$e_prim_p}[ise])) / $e_prim_p_w_um * 1e3
let e_sec_n_ma = larger(peak(@{$e_sec_n}[ide]), peak(@{$e_sec_n}[ise])) * 1e3
let e_sec_p_ma = larger(peak(@{$e_sec_p}[ide]), peak(@{$e_sec_p}[ise])) * 1e3
let e_sec_n_ma_um = e_sec_n_ma / $e_sec_n_w_um
let e_sec_p_ma_um = e_sec_p_ma / $e_sec_p_w_um
let r_prim_n_ma_um = larger(peak(@{$r_prim_n}[ide]), peak(@{$r_prim_n}[ise])) / $r_prim_n_w_um * 1e3
let r_prim_p_ma_um = larger(peak(@{$r_prim_p}[ide]), peak(@{$r_prim_p}[ise])) / $r_prim_p_w_um * 1e3
let r_diode_vdd_a = peak(@d.xref.xdvdd.diodevdd_2kv[id])
let r_diode_vss_a = peak(@d.xref.xdvss.diodevss_2kv[id])
let r_sec_n_ma = peak(@d.xref.xsecond.xdn.d1[id] + @d.xref.xsecond.xdn.d2[id] + @d.xref.xsecond.xdn.d3[id]) * 1e3
let r_sec_p_ma = peak(@d.xref.xsecond.xdp.d1[id] + @d.xref.xsecond.xdp.d2[id] + @d.xref.xsecond.xdp.d3[id]) * 1e3

* RATIOS AGAINST THE REFERENCE
* The design point is the reference pad less one diode drop across its 584 Ohm secondary, 1 um wide.
let r_design_ma_um = (r_pad_v - 0.7) / 584 * 1e3
let pad_ratio = e_pad_v / r_pad_v
let res_ratio = e_res_ma_um / r_design_ma_um

print pad_ratio res_ratio e_pad_v r_pad_v e_res_ma_um r_design_ma_um r_res_ma_um e_pin_a r_pin_a
print e_core_vss_v e_core_vdd_v r_core_vss_v r_core_vdd_v e_rails_v r_rails_v
print e_prim_n_ma_um e_prim_p_ma_um e_sec_n_ma e_sec_p_ma e_sec_n_ma_um e_sec_p_ma_um
print r_prim_n_ma_um r_prim_p_ma_um r_diode_vdd_a r_diode_vss_a r_sec_n_ma r_sec_p_ma
.endc
