* test top whose ports run over continuation lines, with comments between them and a parameter after them

.include pdcheck_mux.spice
.include ./pdcheck_ctrl.spice

.subckt lucamux_continued in0 in1 in2 in3
* the output and the controls
+ out ibias en sel1 sel0 $ the supplies follow
+ vdd vss params: spare=1
xctrl en sel1 sel0 on0 on1 on2 on3 on_b0 on_b1 on_b2 on_b3 pd pd_b vdd vss ctrl
xmux in0 in1 in2 in3 inp on0 on1 on2 on3 vdd vss mux
xamp inp out ibias pd pd_b vdd vss amp
.ends
