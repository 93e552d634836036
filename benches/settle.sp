* lucamux settling after a channel switch, 0.15 V to 0.40 V and back
.include ../spice/lucamux.spice

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
ibias vdd ibias 2u

* CHANNEL SOURCES: in0 low, in1 high, the others mid-range
vs0 s0 0 0.15
vs1 s1 0 0.40
vs2 s2 0 0.275
vs3 s3 0 0.275
rs0 s0 in0 10k
rs1 s1 in1 10k
rs2 s2 in2 10k
rs3 s3 in3 10k

* DIGITAL PINS: sel0 up at 5 us, down at 10 us
ven en_src 0 {vdd}
vsel0 sel0_src 0 pwl(0 0 5u 0 5.001u {vdd} 10u {vdd} 10.001u 0)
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

.tran 2n 15u

.control
run
* The band is 0.1% of the 0.25 V step around each final value.
meas tran vfinal_up find v(out) at=9.98u
meas tran vfinal_down find v(out) at=14.98u
let err_up = abs(v(out) - vfinal_up)
let err_down = abs(v(out) - vfinal_down)
meas tran tin_up when err_up=0.25m cross=last from=5u to=9.98u
meas tran tin_down when err_down=0.25m cross=last from=10u to=14.98u
let t_up_us = (tin_up - 5u) * 1e6
let t_down_us = (tin_down - 10u) * 1e6
print t_up_us t_down_us

* CHARGE INTO THE NEWLY SELECTED PIN, the switch-over included
meas tran q_up integ i(vs1) from=5u to=5.5u
meas tran q_down integ i(vs0) from=10u to=10.5u
let qpin_up_pc = -q_up * 1e12
let qpin_down_pc = -q_down * 1e12
print qpin_up_pc qpin_down_pc
.endc
.end
