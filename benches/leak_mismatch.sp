* lucamux pin leakage in the worst pin states, short enough to run once a mismatch sample
.include ../spice/lucamux.spice

* SUPPLY, DRIVERS AND LOAD
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
cout out 0 2p

* Seven steps of 4 us. Step 0 is power-down with every pin at vdd. Steps 1 to 4 select each pin in turn
* at 0 V, with the other pins alternating between vdd and 0 V, so every pin is unselected once at 0 V and
* twice at vdd beside a low selected pin. Steps 5 and 6 select pin 0 and then pin 1 at vdd, with the
* other pins at 0 V. Each step settles for 2.5 us. The full leak bench, which settles for 6 us, gives the
* same currents in these states to 0.1% at ff_hot.

* PINS THROUGH 10 KOHM
vin0 drive0 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 8u 0 8.001u {vdd} 12u {vdd} 12.001u 0
+ 16u 0 16.001u {vdd} 24u {vdd} 24.001u 0)
vin1 drive1 0 pwl(0 {vdd} 8u {vdd} 8.001u 0 12u 0 12.001u {vdd} 16u {vdd} 16.001u 0
+ 24u 0 24.001u {vdd})
vin2 drive2 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 8u 0 8.001u {vdd} 12u {vdd} 12.001u 0
+ 16u 0 16.001u {vdd} 20u {vdd} 20.001u 0)
vin3 drive3 0 pwl(0 {vdd} 8u {vdd} 8.001u 0 12u 0 12.001u {vdd} 16u {vdd} 16.001u 0)
rin0 drive0 in0 10k
rin1 drive1 in1 10k
rin2 drive2 in2 10k
rin3 drive3 in3 10k

* CONTROLS THROUGH KIT BUFFERS
ven en_src 0 pwl(0 0 4u 0 4.001u {vdd})
vsel1 sel1_src 0 pwl(0 0 12u 0 12.001u {vdd} 20u {vdd} 20.001u 0)
vsel0 sel0_src 0 pwl(0 0 8u 0 8.001u {vdd} 12u {vdd} 12.001u 0 16u 0 16.001u {vdd}
+ 20u {vdd} 20.001u 0 24u 0 24.001u {vdd})
xbuf_en en en_src vdd_drv 0 sg13g2_buf_1
xbuf_sel1 sel1 sel1_src vdd_drv 0 sg13g2_buf_1
xbuf_sel0 sel0 sel0_src vdd_drv 0 sg13g2_buf_1

* BENCH REFERENCE, STOPPED IN POWER-DOWN
ibias vdd ibias pwl(0 0 4u 0 4.001u 2u)

* ELECTRODE-BIAS LINE near the middle of its supply, sel2 low
vvdd_bias vdd_bias 0 {vdd_bias}
vline line 0 0.9
rline line ebias 10k
xbuf_sel2 sel2 0 vdd_drv 0 sg13g2_buf_1

xdut in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias 0 lucamux

.save i(vin0) i(vin1) i(vin2) i(vin3)
.tran 20n 28u

* PIN CURRENT, LAST 1.5 US OF EACH STEP
.meas tran i0_s0 avg i(vin0) from=2.5u to=4u
.meas tran i1_s0 avg i(vin1) from=2.5u to=4u
.meas tran i2_s0 avg i(vin2) from=2.5u to=4u
.meas tran i3_s0 avg i(vin3) from=2.5u to=4u
.meas tran i0_s1 avg i(vin0) from=6.5u to=8u
.meas tran i1_s1 avg i(vin1) from=6.5u to=8u
.meas tran i2_s1 avg i(vin2) from=6.5u to=8u
.meas tran i3_s1 avg i(vin3) from=6.5u to=8u
.meas tran i0_s2 avg i(vin0) from=10.5u to=12u
.meas tran i1_s2 avg i(vin1) from=10.5u to=12u
.meas tran i2_s2 avg i(vin2) from=10.5u to=12u
.meas tran i3_s2 avg i(vin3) from=10.5u to=12u
.meas tran i0_s3 avg i(vin0) from=14.5u to=16u
.meas tran i1_s3 avg i(vin1) from=14.5u to=16u
.meas tran i2_s3 avg i(vin2) from=14.5u to=16u
.meas tran i3_s3 avg i(vin3) from=14.5u to=16u
.meas tran i0_s4 avg i(vin0) from=18.5u to=20u
.meas tran i1_s4 avg i(vin1) from=18.5u to=20u
.meas tran i2_s4 avg i(vin2) from=18.5u to=20u
.meas tran i3_s4 avg i(vin3) from=18.5u to=20u
.meas tran i0_s5 avg i(vin0) from=22.5u to=24u
.meas tran i1_s5 avg i(vin1) from=22.5u to=24u
.meas tran i2_s5 avg i(vin2) from=22.5u to=24u
.meas tran i3_s5 avg i(vin3) from=22.5u to=24u
.meas tran i0_s6 avg i(vin0) from=26.5u to=28u
.meas tran i1_s6 avg i(vin1) from=26.5u to=28u
.meas tran i2_s6 avg i(vin2) from=26.5u to=28u
.meas tran i3_s6 avg i(vin3) from=26.5u to=28u

* LARGEST MAGNITUDE BY PIN STATE
.meas tran i_powerdown_high_na param='1e9*max(max(abs(i0_s0),abs(i1_s0)),max(abs(i2_s0),abs(i3_s0)))'
.meas tran i_selected_low_na param='1e9*max(max(abs(i0_s1),abs(i1_s2)),max(abs(i2_s3),abs(i3_s4)))'
.meas tran i_unselected_high_na param='1e9*max(max(max(abs(i1_s1),abs(i3_s1)),max(abs(i0_s2),abs(i2_s2))),
+ max(max(abs(i1_s3),abs(i3_s3)),max(abs(i0_s4),abs(i2_s4))))'
.meas tran i_unselected_low_na param='1e9*max(max(abs(i2_s1),abs(i3_s2)),max(abs(i0_s3),abs(i1_s4)))'
.meas tran i_selected_high_na param='1e9*max(abs(i0_s5),abs(i1_s6))'
.meas tran i_unselected_low_beside_high_na param='1e9*max(max(max(abs(i1_s5),abs(i2_s5)),abs(i3_s5)),
+ max(max(abs(i0_s6),abs(i2_s6)),abs(i3_s6)))'
.meas tran i_pin_max_na param='max(max(max(i_powerdown_high_na,i_selected_low_na),max(i_unselected_high_na,i_unselected_low_na)),
+ max(i_selected_high_na,i_unselected_low_beside_high_na))'
.end
