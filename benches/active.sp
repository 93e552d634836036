* lucamux active supply current, bench bias current included
.include ../spice/lucamux.spice

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
ibias vdd ibias 2u

* CHANNEL SOURCES, mid-range
vs0 s0 0 0.15
vs1 s1 0 0.2333
vs2 s2 0 0.3167
vs3 s3 0 0.40
rs0 s0 in0 10k
rs1 s1 in1 10k
rs2 s2 in2 10k
rs3 s3 in3 10k

* DIGITAL PINS
ven en_src 0 {vdd}
vsel0 sel0_src 0 0
vsel1 sel1_src 0 {vdd}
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

.tran 10n 4u
.meas tran i_vdd_ua avg par('-i(vvdd)*1e6') from=3u to=4u
.end
