* lucamux settling after a switch away from a pin at vdd and from a pin at 0 V, to 0.15 V
.include ../spice/lucamux.spice

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
ibias vdd ibias 2u

* CHANNEL SOURCES: in0 at the bottom of the range, in1 pulled up, in2 pulled down
vs0 s0 0 0.15
vs1 s1 0 {vdd}
vs2 s2 0 0
vs3 s3 0 0.275
rs0 s0 in0 10k
rs1 s1 in1 10k
rs2 s2 in2 10k
rs3 s3 in3 10k

* DIGITAL PINS: in1 from 0.5 us, in0 from 5.5 us, in2 from 8.5 us, in0 from 10.5 us
* Every switch changes one sel bit, so the combinational decode cannot pass through a third channel.
* in1 is held for 5 us after an in-range start. Starting from the operating point would read about
* 1% fast, because fb creeps up behind its series switch for tens of us.
ven en_src 0 {vdd}
vsel0 sel0_src 0 pwl(0 0 0.5u 0 0.501u {vdd} 5.5u {vdd} 5.501u 0)
vsel1 sel1_src 0 pwl(0 0 8.5u 0 8.501u {vdd} 10.5u {vdd} 10.501u 0)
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

.save v(out) i(vs0)

.tran 2n 13.5u

.control
run
* Same band as the settle rows: 0.1% of the 0.25 V input range around each final value.
meas tran vfinal_vdd find v(out) at=8.48u
meas tran vfinal_gnd find v(out) at=13.48u
let err_vdd = abs(v(out) - vfinal_vdd)
let err_gnd = abs(v(out) - vfinal_gnd)
meas tran tin_vdd when err_vdd=0.25m cross=last from=5.5u to=8.48u
meas tran tin_gnd when err_gnd=0.25m cross=last from=10.5u to=13.48u
let t_from_vdd_us = (tin_vdd - 5.5u) * 1e6
let t_from_gnd_us = (tin_gnd - 10.5u) * 1e6
print t_from_vdd_us t_from_gnd_us

* CHARGE INTO THE NEWLY SELECTED PIN
meas tran q_from_vdd integ i(vs0) from=5.5u to=6u
meas tran q_from_gnd integ i(vs0) from=10.5u to=11u
let qpin_from_vdd_pc = -q_from_vdd * 1e12
let qpin_from_gnd_pc = -q_from_gnd * 1e12
print qpin_from_vdd_pc qpin_from_gnd_pc
.endc
.end
