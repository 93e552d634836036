* lucamux power-down supply current, bench reference stopped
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

.save i(vvdd) i(vs0) v(out)

.tran 5n 12u

* SUPPLY CURRENT IN EACH PIN STATE
.meas tran i_pd_inrange_na avg par('-i(vvdd)*1e9') from=5u to=6u
.meas tran i_pd_pins_low_na avg par('-i(vvdd)*1e9') from=8u to=9u
.meas tran i_pd_pins_high_na avg par('-i(vvdd)*1e9') from=11u to=12u
.meas tran i_vdd_na param='max(i_pd_inrange_na,max(i_pd_pins_low_na,i_pd_pins_high_na))'

* ENTRY OVERLAP: peak supply current, charge into the selected pin
.meas tran ipeak_entry_ua max par('-i(vvdd)*1e6') from=3u to=3.2u
.meas tran qpin_entry_pc integ par('-i(vs0)*1e12') from=3u to=3.05u
.end
