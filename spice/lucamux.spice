* lucamux top level
.include mux4.spice
.include buffer.spice
.include ctrl.spice

.subckt lucamux in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias vss
* PADS
xesd0 in0 p0 vdd vss esd_in
xesd1 in1 p1 vdd vss esd_in
xesd2 in2 p2 vdd vss esd_in
xesd3 in3 p3 vdd vss esd_in

* MULTIPLEXER
xmux p0 p1 p2 p3 inp out on0 on1 on2 on3 on_b0 on_b1 on_b2 on_b3 vdd vss mux4

* ELECTRODE-BIAS CHANNEL
* The divider brings 0.675 to 1.8 V down into the buffer's range, and its switches sit at the low end.
xesd4 ebias pad_b vdd_bias vss esd_hv
xdiv pad_b t_in g4 g4_b vss ediv
xlshv on4 on_b4 g4 g4_b vdd vdd_bias vss lshv
xsw4 t_in inp out on4 on_b4 vdd vss tsw

* BUFFER AND BIAS
xbias ibias iref pd pd_b vdd vss bias
xbuf inp out out iref pd pd_b vdd vss buffer

* CONTROL
xctrl en sel2 sel1 sel0 on0 on1 on2 on3 on4 on_b0 on_b1 on_b2 on_b3 on_b4 pd pd_b vdd vss ctrl
.ends lucamux
