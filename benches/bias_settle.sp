* lucamux settling between channel 0 at 0.15 V and the electrode-bias channel at its top input
.include ../spice/lucamux.spice

.param vtop='min(1.8, vdd_bias)'

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vvdd_bias vdd_bias 0 {vdd_bias}
ibias vdd ibias 2u

* CHANNEL SOURCES: in0 low, the others mid-range
vs0 s0 0 0.15
vs1 s1 0 0.275
rs0 s0 in0 10k
rs1 s1 in1 10k
rs2 s1 in2 10k
rs3 s1 in3 10k

* LINE THROUGH 10 KOHM AT THE TOP INPUT
vline line 0 {vtop}
rline line ebias 10k

* DIGITAL PINS: sel2 up at 5 us, down at 10 us
ven en_src 0 {vdd}
vsel2 sel2_src 0 pwl(0 0 5u 0 5.001u {vdd} 10u {vdd} 10.001u 0)
xben en en_src vdd_drv 0 sg13g2_buf_1
xbs2 sel2 sel2_src vdd_drv 0 sg13g2_buf_1
xbs1 sel1 0 vdd_drv 0 sg13g2_buf_1
xbs0 sel0 0 vdd_drv 0 sg13g2_buf_1

* DEVICE UNDER TEST, ADC sampling capacitor
xdut in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias 0 lucamux
cadc out 0 2p

.tran 2n 15u

.control
run
* The band is 0.1% of the step between the two final values.
meas tran vfinal_up find v(out) at=9.98u
meas tran vfinal_down find v(out) at=14.98u
let band = abs(vfinal_up - vfinal_down) * 1e-3
let err_up = abs(v(out) - vfinal_up)
let err_down = abs(v(out) - vfinal_down)
meas tran tin_up when err_up=band cross=last from=5u to=9.98u
meas tran tin_down when err_down=band cross=last from=10u to=14.98u
let t_up_us = (tin_up - 5u) * 1e6
let t_down_us = (tin_down - 10u) * 1e6
print t_up_us t_down_us

* PEAK ON INP as tap_sw closes, tap having followed the line
meas tran inp_peak_v max v(xdut.inp) from=5u to=6u
.endc
.end
