* lucamux electrode-bias pin current selected, unselected and powered down, and vdd_bias current in power-down
.include ../spice/lucamux.spice

* The line goes up to vdd_bias itself, 1.98 V at ff_hot.
.param vtop={vdd_bias} vhalf={vdd_bias/2}

* SUPPLIES, the bench reference stopped in power-down from 40 us
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vvdd_bias vdd_bias 0 {vdd_bias}
ibias vdd ibias pwl(0 2u 40u 2u 40.001u 0)

* CHANNEL SOURCES, mid-range
vs0 s0 0 0.275
rs0 s0 in0 10k
rs1 s0 in1 10k
rs2 s0 in2 10k
rs3 s0 in3 10k

* LINE THROUGH 10 KOHM: top while selected, then 0 V, half and top unselected and again powered down
vline line 0 pwl(0 {vtop} 10u {vtop} 10.001u 0 20u 0 20.001u {vhalf} 30u {vhalf} 30.001u {vtop}
+ 40u {vtop} 40.001u 0 50u 0 50.001u {vhalf} 60u {vhalf} 60.001u {vtop})
rline line ebias 10k

* DIGITAL PINS: bias channel to 10 us, channel 0 to 40 us, then power-down
ven en_src 0 pwl(0 {vdd} 40u {vdd} 40.001u 0)
vsel2 sel2_src 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
xben en en_src vdd_drv 0 sg13g2_buf_1
xbs2 sel2 sel2_src vdd_drv 0 sg13g2_buf_1
xbs1 sel1 0 vdd_drv 0 sg13g2_buf_1
xbs0 sel0 0 vdd_drv 0 sg13g2_buf_1

* DEVICE UNDER TEST, ADC sampling capacitor
xdut in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias 0 lucamux
cadc out 0 2p

.tran 10n 70u

* PIN CURRENT, mean of the last 2 us of each step
.meas tran i_selected_ua avg par('-i(vline) * 1e6') from=8u to=10u
.meas tran i_unselected_0 avg par('-i(vline) * 1e9') from=18u to=20u
.meas tran i_unselected_half avg par('-i(vline) * 1e9') from=28u to=30u
.meas tran i_unselected_top avg par('-i(vline) * 1e9') from=38u to=40u
.meas tran i_powerdown_0 avg par('-i(vline) * 1e9') from=48u to=50u
.meas tran i_powerdown_half avg par('-i(vline) * 1e9') from=58u to=60u
.meas tran i_powerdown_top avg par('-i(vline) * 1e9') from=68u to=70u
.meas tran i_off_na param='max(max(max(abs(i_unselected_0), abs(i_unselected_half)), max(abs(i_unselected_top), abs(i_powerdown_0))), max(abs(i_powerdown_half), abs(i_powerdown_top)))'

* VDD_BIAS IN POWER-DOWN
.meas tran i_bias_pd_0 avg par('-i(vvdd_bias) * 1e9') from=48u to=50u
.meas tran i_bias_pd_half avg par('-i(vvdd_bias) * 1e9') from=58u to=60u
.meas tran i_bias_pd_top avg par('-i(vvdd_bias) * 1e9') from=68u to=70u
.meas tran i_vdd_bias_pd_na param='max(max(abs(i_bias_pd_0), abs(i_bias_pd_half)), abs(i_bias_pd_top))'
.end
