* lucamux electrode-bias channel gain, the slope from 0.9 V to the top input against 2/9
.include ../spice/lucamux.spice

* The top input is the lower of 1.8 V and the corner's vdd_bias, so the line never passes its own supply.
.param vtop='min(1.8, vdd_bias)' ratio='2/9'

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vvdd_bias vdd_bias 0 {vdd_bias}
ibias vdd ibias 2u

* CHANNEL SOURCES, mid-range
vs0 s0 0 0.275
rs0 s0 in0 10k
rs1 s0 in1 10k
rs2 s0 in2 10k
rs3 s0 in3 10k

* LINE THROUGH 10 KOHM, 0.9 V and then the top input from 10 us
vline line 0 pwl(0 0.9 10u 0.9 10.001u {vtop})
rline line ebias 10k

* DIGITAL PINS, the bias channel selected
ven en_src 0 {vdd}
vsel2 sel2_src 0 {vdd}
xben en en_src vdd_drv 0 sg13g2_buf_1
xbs2 sel2 sel2_src vdd_drv 0 sg13g2_buf_1
xbs1 sel1 0 vdd_drv 0 sg13g2_buf_1
xbs0 sel0 0 vdd_drv 0 sg13g2_buf_1

* DEVICE UNDER TEST, ADC sampling capacitor
xdut in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias 0 lucamux
cadc out 0 2p

.tran 5n 20u

* SLOPE, the buffer's offset drops out
.meas tran out_low find v(out) at=9.9u
.meas tran out_high find v(out) at=19.9u
.meas tran gain param='(out_high - out_low) / (vtop - 0.9)'
.meas tran gain_dev_pct param='(gain / ratio - 1) * 100'
.meas tran gain_err_pct param='abs(gain_dev_pct)'
.meas tran i_line_top_ua find par('-i(vline) * 1e6') at=19.9u
.end
