* lucamux pin 0 leakage against its voltage in the modes of benches/leak.sp, written out for plotting
.include ../spice/lucamux.spice
.include sg13g2_stdcell.spice

* SUPPLY
vvdd vdd 0 {vdd}
vvss vss 0 0
vvdd_bias vdd_bias 0 {vdd_bias}
vline line 0 0.9
vhigh high 0 {vdd}

* SWEPT PIN VOLTAGE
vlevel level 0 0
epin pin 0 level 0 {vdd}

* SELECTED: in0 swept and selected, the other pins at 0 V
vsel_meter pin sel_drive0 0
rsel0 sel_drive0 sel_in0 10k
rsel1 0 sel_in1 10k
rsel2 0 sel_in2 10k
rsel3 0 sel_in3 10k
xsel_en sel_en high vdd vss sg13g2_buf_1
xsel_sel1 sel_sel1 0 vdd vss sg13g2_buf_1
xsel_sel0 sel_sel0 0 vdd vss sg13g2_buf_1
isel vdd sel_ibias 2u
csel sel_out vss 2p
xsel_sel2 sel_sel2 0 vdd vss sg13g2_buf_1
xsel sel_in0 sel_in1 sel_in2 sel_in3 sel_ebias sel_out sel_ibias sel_en sel_sel2 sel_sel1 sel_sel0 vdd vdd_bias vss lucamux
rsel_line line sel_ebias 10k

* UNSELECTED BESIDE A SELECTED PIN AT 0 V: in0 to in2 swept, in3 selected
vulo_meter pin ulo_drive0 0
rulo0 ulo_drive0 ulo_in0 10k
rulo1 pin ulo_in1 10k
rulo2 pin ulo_in2 10k
rulo3 0 ulo_in3 10k
xulo_en ulo_en high vdd vss sg13g2_buf_1
xulo_sel1 ulo_sel1 high vdd vss sg13g2_buf_1
xulo_sel0 ulo_sel0 high vdd vss sg13g2_buf_1
iulo vdd ulo_ibias 2u
culo ulo_out vss 2p
xulo_sel2 ulo_sel2 0 vdd vss sg13g2_buf_1
xulo ulo_in0 ulo_in1 ulo_in2 ulo_in3 ulo_ebias ulo_out ulo_ibias ulo_en ulo_sel2 ulo_sel1 ulo_sel0 vdd vdd_bias vss lucamux
rulo_line line ulo_ebias 10k

* UNSELECTED BESIDE A SELECTED PIN AT VDD
vuhi_meter pin uhi_drive0 0
ruhi0 uhi_drive0 uhi_in0 10k
ruhi1 pin uhi_in1 10k
ruhi2 pin uhi_in2 10k
ruhi3 high uhi_in3 10k
xuhi_en uhi_en high vdd vss sg13g2_buf_1
xuhi_sel1 uhi_sel1 high vdd vss sg13g2_buf_1
xuhi_sel0 uhi_sel0 high vdd vss sg13g2_buf_1
iuhi vdd uhi_ibias 2u
cuhi uhi_out vss 2p
xuhi_sel2 uhi_sel2 0 vdd vss sg13g2_buf_1
xuhi uhi_in0 uhi_in1 uhi_in2 uhi_in3 uhi_ebias uhi_out uhi_ibias uhi_en uhi_sel2 uhi_sel1 uhi_sel0 vdd vdd_bias vss lucamux
ruhi_line line uhi_ebias 10k

* POWERED DOWN: every pin swept, reference stopped
vpd_meter pin pd_drive0 0
rpd0 pd_drive0 pd_in0 10k
rpd1 pin pd_in1 10k
rpd2 pin pd_in2 10k
rpd3 pin pd_in3 10k
xpd_en pd_en 0 vdd vss sg13g2_buf_1
xpd_sel1 pd_sel1 0 vdd vss sg13g2_buf_1
xpd_sel0 pd_sel0 0 vdd vss sg13g2_buf_1
ipd vdd pd_ibias 0
cpd pd_out vss 2p
xpd_sel2 pd_sel2 0 vdd vss sg13g2_buf_1
xpd pd_in0 pd_in1 pd_in2 pd_in3 pd_ebias pd_out pd_ibias pd_en pd_sel2 pd_sel1 pd_sel0 vdd vdd_bias vss lucamux
rpd_line line pd_ebias 10k

.dc vlevel 0 1 0.005

.control
run
* Current into in0, in nA
let pin_v = v(pin)
let selected_na = i(vsel_meter) * 1e9
let unselected_low_na = i(vulo_meter) * 1e9
let unselected_high_na = i(vuhi_meter) * 1e9
let powerdown_na = i(vpd_meter) * 1e9
let i_selected_max_na = vecmax(abs(selected_na))
let i_unselected_low_max_na = vecmax(abs(unselected_low_na))
let i_unselected_high_max_na = vecmax(abs(unselected_high_na))
let i_powerdown_max_na = vecmax(abs(powerdown_na))
print i_selected_max_na i_unselected_low_max_na i_unselected_high_max_na i_powerdown_max_na

* CURVES
set wr_singlescale
set wr_vecnames
wrdata leakage.dat pin_v selected_na unselected_low_na unselected_high_na powerdown_na
.endc
.end
