* lucamux function: each channel in turn, output minus input
.include ../spice/lucamux.spice

.param rsrc=10k tslot=3u

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
ibias vdd ibias 2u

* CHANNEL SOURCES
vs0 s0 0 0.15
vs1 s1 0 0.2333
vs2 s2 0 0.3167
vs3 s3 0 0.40
rs0 s0 in0 {rsrc}
rs1 s1 in1 {rsrc}
rs2 s2 in2 {rsrc}
rs3 s3 in3 {rsrc}

* DIGITAL PINS, kit buffers with 1 ns edges
ven en_src 0 {vdd}
vsel0 sel0_src 0 pwl(0 0 {tslot} 0 {tslot+1n} {vdd} {2*tslot} {vdd} {2*tslot+1n} 0 {3*tslot} 0 {3*tslot+1n} {vdd})
vsel1 sel1_src 0 pwl(0 0 {2*tslot} 0 {2*tslot+1n} {vdd})
xben en en_src vdd_drv 0 sg13g2_buf_1
xbs0 sel0 sel0_src vdd_drv 0 sg13g2_buf_1
xbs1 sel1 sel1_src vdd_drv 0 sg13g2_buf_1

* ELECTRODE-BIAS LINE near the middle of its supply, sel2 low
vvdd_bias vdd_bias 0 {vdd_bias}
vline line 0 0.9
rline line ebias 10k
xbs2 sel2 0 vdd_drv 0 sg13g2_buf_1

* DEVICE UNDER TEST, ADC sampling capacitor
xdut in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias 0 lucamux
cadc out 0 2p

.tran 2n {4*tslot}

* ERROR AT THE END OF EACH SLOT
.meas tran err0 find par('(v(out)-v(s0))*1e3') at={tslot-20n}
.meas tran err1 find par('(v(out)-v(s1))*1e3') at={2*tslot-20n}
.meas tran err2 find par('(v(out)-v(s2))*1e3') at={3*tslot-20n}
.meas tran err3 find par('(v(out)-v(s3))*1e3') at={4*tslot-20n}
.meas tran err_max_mv param='max(max(abs(err0),abs(err1)),max(abs(err2),abs(err3)))'

* PAIR VSD, the smaller side
.meas tran vsd_pair0_v find par('min(v(xdut.xbuf.xcore.cs)-v(xdut.xbuf.o1),v(xdut.xbuf.xcore.cs)-v(xdut.xbuf.xcore.d2))') at={tslot-20n}
.meas tran vsd_pair1_v find par('min(v(xdut.xbuf.xcore.cs)-v(xdut.xbuf.o1),v(xdut.xbuf.xcore.cs)-v(xdut.xbuf.xcore.d2))') at={2*tslot-20n}
.meas tran vsd_pair2_v find par('min(v(xdut.xbuf.xcore.cs)-v(xdut.xbuf.o1),v(xdut.xbuf.xcore.cs)-v(xdut.xbuf.xcore.d2))') at={3*tslot-20n}
.meas tran vsd_pair3_v find par('min(v(xdut.xbuf.xcore.cs)-v(xdut.xbuf.o1),v(xdut.xbuf.xcore.cs)-v(xdut.xbuf.xcore.d2))') at={4*tslot-20n}
.end
