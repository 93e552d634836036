* lucamux power-down supply current split by device, schematic only
.include ../spice/lucamux.spice

* SUPPLY AND REFERENCE: active until 3 us, then stopped
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
ibias vdd ibias pwl(0 2u 3u 2u 3.001u 0)

* CHANNEL SOURCES: in range until 6 us, at 0 V until 9 us, then at vdd
vs0 s0 0 pwl(0 0.15 6u 0.15 6.01u 0 9u 0 9.01u {vdd})
vs1 s1 0 pwl(0 0.2333 6u 0.2333 6.01u 0 9u 0 9.01u {vdd})
vs2 s2 0 pwl(0 0.3167 6u 0.3167 6.01u 0 9u 0 9.01u {vdd})
vs3 s3 0 pwl(0 0.40 6u 0.40 6.01u 0 9u 0 9.01u {vdd})
rs0 s0 in0 10k
rs1 s1 in1 10k
rs2 s2 in2 10k
rs3 s3 in3 10k

* DIGITAL PINS: en falls at 3 us with in0 selected
ven en_src 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vsel0 sel0_src 0 0
vsel1 sel1_src 0 0
xben en en_src vdd_drv 0 sg13g2_buf_1
xbs0 sel0 sel0_src vdd_drv 0 sg13g2_buf_1
xbs1 sel1 sel1_src vdd_drv 0 sg13g2_buf_1

* ELECTRODE-BIAS LINE near the middle of its supply, sel2 low
vvdd_bias vdd_bias 0 {vdd_bias}
vline line 0 0.9
rline line ebias 10k
xbs2 sel2 0 vdd_drv 0 sg13g2_buf_1

xdut in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias 0 lucamux
cadc out 0 2p

* BUFFER LEAKERS, devices holding the supply while off
.save i(vvdd) i(vs0) v(out)
.save @n.xdut.xbuf.xcore.xmpr.nsg13_lv_pmos[ids] @n.xdut.xbuf.xcore.xmpt.nsg13_lv_pmos[ids]
.save @n.xdut.xbuf.xcore.xmpc1.nsg13_lv_pmos[ids] @n.xdut.xbuf.xcore.xmpc2.nsg13_lv_pmos[ids]
.save @n.xdut.xbuf.xcore.xmpc3.nsg13_lv_pmos[ids] @n.xdut.xbuf.xcore.xmlink.nsg13_lv_pmos[ids]
.save @n.xdut.xbuf.xout.xmser.nsg13_lv_nmos[ids]

* PAD AND MUX LEAKERS, channel 0; the other three are alike
.save @n.xdut.xesd0.xm2.nsg13_hv_pmos[ids] @n.xdut.xesd0.xm5.nsg13_lv_pmos[ids]
.save @n.xdut.xmux.x0.xm3.nsg13_lv_nmos[ids] @n.xdut.xmux.x0.xm4.nsg13_lv_pmos[ids]

.tran 5n 12u

* SUPPLY CURRENT IN EACH PIN STATE
.meas tran i_pd_inrange_na avg par('-i(vvdd)*1e9') from=5u to=6u
.meas tran i_pd_pins_low_na avg par('-i(vvdd)*1e9') from=8u to=9u
.meas tran i_pd_pins_high_na avg par('-i(vvdd)*1e9') from=11u to=12u
.meas tran i_vdd_na param='max(i_pd_inrange_na,max(i_pd_pins_low_na,i_pd_pins_high_na))'

* SHARES WITH THE PINS AT 0 V
.meas tran i_mpr avg @n.xdut.xbuf.xcore.xmpr.nsg13_lv_pmos[ids] from=8u to=9u
.meas tran i_mpt avg @n.xdut.xbuf.xcore.xmpt.nsg13_lv_pmos[ids] from=8u to=9u
.meas tran i_mpc1 avg @n.xdut.xbuf.xcore.xmpc1.nsg13_lv_pmos[ids] from=8u to=9u
.meas tran i_mpc2 avg @n.xdut.xbuf.xcore.xmpc2.nsg13_lv_pmos[ids] from=8u to=9u
.meas tran i_mpc3 avg @n.xdut.xbuf.xcore.xmpc3.nsg13_lv_pmos[ids] from=8u to=9u
.meas tran i_mlink avg @n.xdut.xbuf.xcore.xmlink.nsg13_lv_pmos[ids] from=8u to=9u
.meas tran i_mser avg @n.xdut.xbuf.xout.xmser.nsg13_lv_nmos[ids] from=8u to=9u
.meas tran i_esd_hv avg @n.xdut.xesd0.xm2.nsg13_hv_pmos[ids] from=8u to=9u
.meas tran i_esd_lv avg @n.xdut.xesd0.xm5.nsg13_lv_pmos[ids] from=8u to=9u
.meas tran i_inner_n avg @n.xdut.xmux.x0.xm3.nsg13_lv_nmos[ids] from=8u to=9u
.meas tran i_inner_p avg @n.xdut.xmux.x0.xm4.nsg13_lv_pmos[ids] from=8u to=9u
.meas tran share_mpr_na param='abs(i_mpr)*1e9'
.meas tran share_mpt_na param='abs(i_mpt)*1e9'
.meas tran share_mpc_na param='abs(i_mpc1+i_mpc2+i_mpc3)*1e9'
.meas tran share_mlink_na param='abs(i_mlink)*1e9'
.meas tran share_mser_na param='abs(i_mser)*1e9'
.meas tran share_esd_clamps_na param='4*(abs(i_esd_hv)+abs(i_esd_lv))*1e9'
.meas tran share_mux_inner_na param='4*(abs(i_inner_n)+abs(i_inner_p))*1e9'
.meas tran share_rest_na param='i_pd_pins_low_na-share_mpr_na-share_mpt_na-share_mpc_na-share_mlink_na-share_mser_na-share_esd_clamps_na-share_mux_inner_na'
.end
