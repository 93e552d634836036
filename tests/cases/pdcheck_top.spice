* test tops with the lucamux ports: control, channel switches and the amplifier leaf

.include pdcheck_mux.spice
.include ./pdcheck_ctrl.spice

.subckt lucamux in0 in1 in2 in3 out ibias en sel1 sel0 vdd vss
xctrl en sel1 sel0 on0 on1 on2 on3 on_b0 on_b1 on_b2 on_b3 pd pd_b vdd vss ctrl
xmux in0 in1 in2 in3 inp on0 on1 on2 on3 vdd vss mux
xamp inp out ibias pd pd_b vdd vss amp
.ends

* channel 2 decoded without en
.subckt lucamux_ungated in0 in1 in2 in3 out ibias en sel1 sel0 vdd vss
xctrl en sel1 sel0 on0 on1 on2 on3 on_b0 on_b1 on_b2 on_b3 pd pd_b vdd vss ctrl_ungated
xmux in0 in1 in2 in3 inp on0 on1 on2 on3 vdd vss mux
xamp inp out ibias pd pd_b vdd vss amp
.ends
