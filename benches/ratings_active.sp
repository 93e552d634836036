* lucamux active operating points of the function and electrode-bias benches, one DC point a state
.include ../spice/lucamux.spice

* States, one a point of the sweep:
*   1 to 4    en high, channels 0 to 3 at their function levels, line at 0.9 V
*   5 to 7    the bias channel, line at 0.9 V, the top input and vdd_bias
*   8 to 10   channel 0, line at 0 V, half and all of vdd_bias
*   11 to 13  powered down, reference stopped, line at 0 V, half and all of vdd_bias
*   14 to 16  codes 101, 110 and 111, line at the top input
.param vtop='min(1.8, vdd_bias)'
vstate state 0 1

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vvdd_bias vdd_bias 0 {vdd_bias}
bibias vdd ibias i = (v(state) < 10.5 || v(state) > 13.5) ? 2u : 0

* CHANNEL SOURCES, the function bench's levels
vs0 s0 0 0.15
vs1 s1 0 0.2333
vs2 s2 0 0.3167
vs3 s3 0 0.40
rs0 s0 in0 10k
rs1 s1 in1 10k
rs2 s2 in2 10k
rs3 s3 in3 10k

* LINE THROUGH 10 KOHM
bline line 0 v = (v(state) < 5.5) ? 0.9 : (v(state) < 6.5) ? {vtop} : (v(state) < 7.5) ? {vdd_bias} :
+ (v(state) < 8.5 || (v(state) > 10.5 && v(state) < 11.5)) ? 0 :
+ (v(state) < 9.5 || (v(state) > 11.5 && v(state) < 12.5)) ? {vdd_bias / 2} :
+ (v(state) < 13.5) ? {vdd_bias} : {vtop}
rline line ebias 10k

* DIGITAL PINS THROUGH KIT BUFFERS
ben en_src 0 v = (v(state) > 10.5 && v(state) < 13.5) ? 0 : {vdd}
bsel2 sel2_src 0 v = ((v(state) > 4.5 && v(state) < 7.5) || v(state) > 13.5) ? {vdd} : 0
bsel1 sel1_src 0 v = ((v(state) > 2.5 && v(state) < 4.5) || v(state) > 14.5) ? {vdd} : 0
bsel0 sel0_src 0 v = ((v(state) > 1.5 && v(state) < 2.5) || (v(state) > 3.5 && v(state) < 4.5) || (v(state) > 13.5 && v(state) < 14.5) || v(state) > 15.5) ? {vdd} : 0
xben en en_src vdd_drv 0 sg13g2_buf_1
xbs2 sel2 sel2_src vdd_drv 0 sg13g2_buf_1
xbs1 sel1 sel1_src vdd_drv 0 sg13g2_buf_1
xbs0 sel0 sel0_src vdd_drv 0 sg13g2_buf_1

* DEVICE UNDER TEST, ADC sampling capacitor
xdut in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias 0 lucamux
cadc out 0 2p

.dc vstate 1 16 1

* OUTPUT AT THE FIRST AND FIFTH STATES, as a check that the states are those intended
.meas dc out_channel0 find v(out) at=1
.meas dc out_bias find v(out) at=5
.end
