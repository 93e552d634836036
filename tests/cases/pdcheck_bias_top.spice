* test tops with the bias-channel pins: control, channel switches and the amplifier leaf, and one rated device each

.include pdcheck_mux.spice
.include pdcheck_ctrl.spice

* an lv NMOS from ebias to vss, which sees vdd_bias when ebias is tied high
.subckt lucamux_ebias in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias vss
xctrl en sel1 sel0 on0 on1 on2 on3 on_b0 on_b1 on_b2 on_b3 pd pd_b vdd vss ctrl
xmux in0 in1 in2 in3 inp on0 on1 on2 on3 vdd vss mux
xamp inp out ibias pd pd_b vdd vss amp
xrated ebias vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

* an lv NMOS with vdd_bias on its drain, vdd on its gate and vss on its source and bulk
.subckt lucamux_over in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias vss
xctrl en sel1 sel0 on0 on1 on2 on3 on_b0 on_b1 on_b2 on_b3 pd pd_b vdd vss ctrl
xmux in0 in1 in2 in3 inp on0 on1 on2 on3 vdd vss mux
xamp inp out ibias pd pd_b vdd vss amp
xrated vdd_bias vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

* the same device written source first
.subckt lucamux_over_swapped in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias vss
xctrl en sel1 sel0 on0 on1 on2 on3 on_b0 on_b1 on_b2 on_b3 pd pd_b vdd vss ctrl
xmux in0 in1 in2 in3 inp on0 on1 on2 on3 vdd vss mux
xamp inp out ibias pd pd_b vdd vss amp
xrated vss vdd vdd_bias vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

* an hv NMOS across vdd_bias, within its rating
.subckt lucamux_hv in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias vss
xctrl en sel1 sel0 on0 on1 on2 on3 on_b0 on_b1 on_b2 on_b3 pd pd_b vdd vss ctrl
xmux in0 in1 in2 in3 inp on0 on1 on2 on3 vdd vss mux
xamp inp out ibias pd pd_b vdd vss amp
xrated vdd_bias vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
