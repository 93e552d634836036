input leakage of every pin, all modes
* Written by benches/make_leak_deck.py; change the script, not this deck.

.include ../spice/lucamux.spice
.include sg13g2_stdcell.spice

* SUPPLY AND LOAD
vvdd vdd 0 {vdd}
vvss vss 0 0
cout out vss 2p

* PINS THROUGH 10 KOHM
vin0 drive0 0 pwl(0 0 60u 0 60.001u {vdd} 110u {vdd} 110.001u 0 120u 0
+ 120.001u {0.25*vdd} 130u {0.25*vdd} 130.001u {0.5*vdd} 140u {0.5*vdd} 140.001u {0.75*vdd} 150u {0.75*vdd}
+ 150.001u {vdd} 160u {vdd} 160.001u 0 170u 0 170.001u {0.25*vdd} 180u {0.25*vdd}
+ 180.001u {0.5*vdd} 190u {0.5*vdd} 190.001u {0.75*vdd} 200u {0.75*vdd} 200.001u {vdd} 210u {vdd}
+ 210.001u 0 220u 0 220.001u {0.25*vdd} 230u {0.25*vdd} 230.001u {0.5*vdd} 240u {0.5*vdd}
+ 240.001u {0.75*vdd} 250u {0.75*vdd} 250.001u {vdd} 260u {vdd} 260.001u 0 320u 0
+ 320.001u {0.25*vdd} 330u {0.25*vdd} 330.001u {0.5*vdd} 340u {0.5*vdd} 340.001u {0.75*vdd} 350u {0.75*vdd}
+ 350.001u {vdd})
rin0 drive0 in0 10k
vin1 drive1 0 pwl(0 0 20u 0 20.001u {0.25*vdd} 30u {0.25*vdd} 30.001u {0.5*vdd} 40u {0.5*vdd}
+ 40.001u {0.75*vdd} 50u {0.75*vdd} 50.001u {vdd} 60u {vdd} 60.001u 0 70u 0
+ 70.001u {0.25*vdd} 80u {0.25*vdd} 80.001u {0.5*vdd} 90u {0.5*vdd} 90.001u {0.75*vdd} 100u {0.75*vdd}
+ 100.001u {vdd} 110u {vdd} 110.001u 0 170u 0 170.001u {0.25*vdd} 180u {0.25*vdd}
+ 180.001u {0.5*vdd} 190u {0.5*vdd} 190.001u {0.75*vdd} 200u {0.75*vdd} 200.001u {vdd} 210u {vdd}
+ 210.001u 0 220u 0 220.001u {0.25*vdd} 230u {0.25*vdd} 230.001u {0.5*vdd} 240u {0.5*vdd}
+ 240.001u {0.75*vdd} 250u {0.75*vdd} 250.001u {vdd} 260u {vdd} 260.001u 0 320u 0
+ 320.001u {0.25*vdd} 330u {0.25*vdd} 330.001u {0.5*vdd} 340u {0.5*vdd} 340.001u {0.75*vdd} 350u {0.75*vdd}
+ 350.001u {vdd})
rin1 drive1 in1 10k
vin2 drive2 0 pwl(0 0 20u 0 20.001u {0.25*vdd} 30u {0.25*vdd} 30.001u {0.5*vdd} 40u {0.5*vdd}
+ 40.001u {0.75*vdd} 50u {0.75*vdd} 50.001u {vdd} 60u {vdd} 60.001u 0 70u 0
+ 70.001u {0.25*vdd} 80u {0.25*vdd} 80.001u {0.5*vdd} 90u {0.5*vdd} 90.001u {0.75*vdd} 100u {0.75*vdd}
+ 100.001u {vdd} 110u {vdd} 110.001u 0 170u 0 170.001u {0.25*vdd} 180u {0.25*vdd}
+ 180.001u {0.5*vdd} 190u {0.5*vdd} 190.001u {0.75*vdd} 200u {0.75*vdd} 200.001u {vdd} 210u {vdd}
+ 210.001u 0 220u 0 220.001u {0.25*vdd} 230u {0.25*vdd} 230.001u {0.5*vdd} 240u {0.5*vdd}
+ 240.001u {0.75*vdd} 250u {0.75*vdd} 250.001u {vdd} 260u {vdd} 260.001u 0 320u 0
+ 320.001u {0.25*vdd} 330u {0.25*vdd} 330.001u {0.5*vdd} 340u {0.5*vdd} 340.001u {0.75*vdd} 350u {0.75*vdd}
+ 350.001u {vdd})
rin2 drive2 in2 10k
vin3 drive3 0 pwl(0 0 20u 0 20.001u {0.25*vdd} 30u {0.25*vdd} 30.001u {0.5*vdd} 40u {0.5*vdd}
+ 40.001u {0.75*vdd} 50u {0.75*vdd} 50.001u {vdd} 60u {vdd} 60.001u 0 70u 0
+ 70.001u {0.25*vdd} 80u {0.25*vdd} 80.001u {0.5*vdd} 90u {0.5*vdd} 90.001u {0.75*vdd} 100u {0.75*vdd}
+ 100.001u {vdd} 110u {vdd} 110.001u 0 210u 0 210.001u {vdd} 260u {vdd}
+ 260.001u 0 270u 0 270.001u {0.25*vdd} 280u {0.25*vdd} 280.001u {0.5*vdd} 290u {0.5*vdd}
+ 290.001u {0.75*vdd} 300u {0.75*vdd} 300.001u {vdd} 310u {vdd} 310.001u 0 320u 0
+ 320.001u {0.25*vdd} 330u {0.25*vdd} 330.001u {0.5*vdd} 340u {0.5*vdd} 340.001u {0.75*vdd} 350u {0.75*vdd}
+ 350.001u {vdd})
rin3 drive3 in3 10k

* CONTROLS THROUGH KIT BUFFERS
ven en_src 0 pwl(0 {vdd} 310u {vdd} 310.001u 0)
xbuf_en en en_src vdd vss sg13g2_buf_1
vsel1 sel1_src 0 pwl(0 0 160u 0 160.001u {vdd} 310u {vdd} 310.001u 0)
xbuf_sel1 sel1 sel1_src vdd vss sg13g2_buf_1
vsel0 sel0_src 0 pwl(0 0 160u 0 160.001u {vdd} 310u {vdd} 310.001u 0)
xbuf_sel0 sel0 sel0_src vdd vss sg13g2_buf_1

* BENCH REFERENCE, STOPPED IN POWER-DOWN
ibias vdd ibias pwl(0 2u 310u 2u 310.001u 0)

xdut in0 in1 in2 in3 out ibias en sel1 sel0 vdd vss lucamux

.tran 20n 360u

* PIN CURRENT, LAST 4 US OF EACH STEP
.meas tran i_in0_ulo_a_0 avg i(vin0) from=16u to=20u
.meas tran i_in1_ulo_a_0 avg i(vin1) from=16u to=20u
.meas tran i_in2_ulo_a_0 avg i(vin2) from=16u to=20u
.meas tran i_in3_ulo_a_0 avg i(vin3) from=16u to=20u
.meas tran i_in0_ulo_a_1 avg i(vin0) from=26u to=30u
.meas tran i_in1_ulo_a_1 avg i(vin1) from=26u to=30u
.meas tran i_in2_ulo_a_1 avg i(vin2) from=26u to=30u
.meas tran i_in3_ulo_a_1 avg i(vin3) from=26u to=30u
.meas tran i_in0_ulo_a_2 avg i(vin0) from=36u to=40u
.meas tran i_in1_ulo_a_2 avg i(vin1) from=36u to=40u
.meas tran i_in2_ulo_a_2 avg i(vin2) from=36u to=40u
.meas tran i_in3_ulo_a_2 avg i(vin3) from=36u to=40u
.meas tran i_in0_ulo_a_3 avg i(vin0) from=46u to=50u
.meas tran i_in1_ulo_a_3 avg i(vin1) from=46u to=50u
.meas tran i_in2_ulo_a_3 avg i(vin2) from=46u to=50u
.meas tran i_in3_ulo_a_3 avg i(vin3) from=46u to=50u
.meas tran i_in0_ulo_a_4 avg i(vin0) from=56u to=60u
.meas tran i_in1_ulo_a_4 avg i(vin1) from=56u to=60u
.meas tran i_in2_ulo_a_4 avg i(vin2) from=56u to=60u
.meas tran i_in3_ulo_a_4 avg i(vin3) from=56u to=60u
.meas tran i_in0_uhi_a_0 avg i(vin0) from=66u to=70u
.meas tran i_in1_uhi_a_0 avg i(vin1) from=66u to=70u
.meas tran i_in2_uhi_a_0 avg i(vin2) from=66u to=70u
.meas tran i_in3_uhi_a_0 avg i(vin3) from=66u to=70u
.meas tran i_in0_uhi_a_1 avg i(vin0) from=76u to=80u
.meas tran i_in1_uhi_a_1 avg i(vin1) from=76u to=80u
.meas tran i_in2_uhi_a_1 avg i(vin2) from=76u to=80u
.meas tran i_in3_uhi_a_1 avg i(vin3) from=76u to=80u
.meas tran i_in0_uhi_a_2 avg i(vin0) from=86u to=90u
.meas tran i_in1_uhi_a_2 avg i(vin1) from=86u to=90u
.meas tran i_in2_uhi_a_2 avg i(vin2) from=86u to=90u
.meas tran i_in3_uhi_a_2 avg i(vin3) from=86u to=90u
.meas tran i_in0_uhi_a_3 avg i(vin0) from=96u to=100u
.meas tran i_in1_uhi_a_3 avg i(vin1) from=96u to=100u
.meas tran i_in2_uhi_a_3 avg i(vin2) from=96u to=100u
.meas tran i_in3_uhi_a_3 avg i(vin3) from=96u to=100u
.meas tran i_in0_uhi_a_4 avg i(vin0) from=106u to=110u
.meas tran i_in1_uhi_a_4 avg i(vin1) from=106u to=110u
.meas tran i_in2_uhi_a_4 avg i(vin2) from=106u to=110u
.meas tran i_in3_uhi_a_4 avg i(vin3) from=106u to=110u
.meas tran i_in0_sel_a_0 avg i(vin0) from=116u to=120u
.meas tran i_in1_sel_a_0 avg i(vin1) from=116u to=120u
.meas tran i_in2_sel_a_0 avg i(vin2) from=116u to=120u
.meas tran i_in3_sel_a_0 avg i(vin3) from=116u to=120u
.meas tran i_in0_sel_a_1 avg i(vin0) from=126u to=130u
.meas tran i_in1_sel_a_1 avg i(vin1) from=126u to=130u
.meas tran i_in2_sel_a_1 avg i(vin2) from=126u to=130u
.meas tran i_in3_sel_a_1 avg i(vin3) from=126u to=130u
.meas tran i_in0_sel_a_2 avg i(vin0) from=136u to=140u
.meas tran i_in1_sel_a_2 avg i(vin1) from=136u to=140u
.meas tran i_in2_sel_a_2 avg i(vin2) from=136u to=140u
.meas tran i_in3_sel_a_2 avg i(vin3) from=136u to=140u
.meas tran i_in0_sel_a_3 avg i(vin0) from=146u to=150u
.meas tran i_in1_sel_a_3 avg i(vin1) from=146u to=150u
.meas tran i_in2_sel_a_3 avg i(vin2) from=146u to=150u
.meas tran i_in3_sel_a_3 avg i(vin3) from=146u to=150u
.meas tran i_in0_sel_a_4 avg i(vin0) from=156u to=160u
.meas tran i_in1_sel_a_4 avg i(vin1) from=156u to=160u
.meas tran i_in2_sel_a_4 avg i(vin2) from=156u to=160u
.meas tran i_in3_sel_a_4 avg i(vin3) from=156u to=160u
.meas tran i_in0_ulo_b_0 avg i(vin0) from=166u to=170u
.meas tran i_in1_ulo_b_0 avg i(vin1) from=166u to=170u
.meas tran i_in2_ulo_b_0 avg i(vin2) from=166u to=170u
.meas tran i_in3_ulo_b_0 avg i(vin3) from=166u to=170u
.meas tran i_in0_ulo_b_1 avg i(vin0) from=176u to=180u
.meas tran i_in1_ulo_b_1 avg i(vin1) from=176u to=180u
.meas tran i_in2_ulo_b_1 avg i(vin2) from=176u to=180u
.meas tran i_in3_ulo_b_1 avg i(vin3) from=176u to=180u
.meas tran i_in0_ulo_b_2 avg i(vin0) from=186u to=190u
.meas tran i_in1_ulo_b_2 avg i(vin1) from=186u to=190u
.meas tran i_in2_ulo_b_2 avg i(vin2) from=186u to=190u
.meas tran i_in3_ulo_b_2 avg i(vin3) from=186u to=190u
.meas tran i_in0_ulo_b_3 avg i(vin0) from=196u to=200u
.meas tran i_in1_ulo_b_3 avg i(vin1) from=196u to=200u
.meas tran i_in2_ulo_b_3 avg i(vin2) from=196u to=200u
.meas tran i_in3_ulo_b_3 avg i(vin3) from=196u to=200u
.meas tran i_in0_ulo_b_4 avg i(vin0) from=206u to=210u
.meas tran i_in1_ulo_b_4 avg i(vin1) from=206u to=210u
.meas tran i_in2_ulo_b_4 avg i(vin2) from=206u to=210u
.meas tran i_in3_ulo_b_4 avg i(vin3) from=206u to=210u
.meas tran i_in0_uhi_b_0 avg i(vin0) from=216u to=220u
.meas tran i_in1_uhi_b_0 avg i(vin1) from=216u to=220u
.meas tran i_in2_uhi_b_0 avg i(vin2) from=216u to=220u
.meas tran i_in3_uhi_b_0 avg i(vin3) from=216u to=220u
.meas tran i_in0_uhi_b_1 avg i(vin0) from=226u to=230u
.meas tran i_in1_uhi_b_1 avg i(vin1) from=226u to=230u
.meas tran i_in2_uhi_b_1 avg i(vin2) from=226u to=230u
.meas tran i_in3_uhi_b_1 avg i(vin3) from=226u to=230u
.meas tran i_in0_uhi_b_2 avg i(vin0) from=236u to=240u
.meas tran i_in1_uhi_b_2 avg i(vin1) from=236u to=240u
.meas tran i_in2_uhi_b_2 avg i(vin2) from=236u to=240u
.meas tran i_in3_uhi_b_2 avg i(vin3) from=236u to=240u
.meas tran i_in0_uhi_b_3 avg i(vin0) from=246u to=250u
.meas tran i_in1_uhi_b_3 avg i(vin1) from=246u to=250u
.meas tran i_in2_uhi_b_3 avg i(vin2) from=246u to=250u
.meas tran i_in3_uhi_b_3 avg i(vin3) from=246u to=250u
.meas tran i_in0_uhi_b_4 avg i(vin0) from=256u to=260u
.meas tran i_in1_uhi_b_4 avg i(vin1) from=256u to=260u
.meas tran i_in2_uhi_b_4 avg i(vin2) from=256u to=260u
.meas tran i_in3_uhi_b_4 avg i(vin3) from=256u to=260u
.meas tran i_in0_sel_b_0 avg i(vin0) from=266u to=270u
.meas tran i_in1_sel_b_0 avg i(vin1) from=266u to=270u
.meas tran i_in2_sel_b_0 avg i(vin2) from=266u to=270u
.meas tran i_in3_sel_b_0 avg i(vin3) from=266u to=270u
.meas tran i_in0_sel_b_1 avg i(vin0) from=276u to=280u
.meas tran i_in1_sel_b_1 avg i(vin1) from=276u to=280u
.meas tran i_in2_sel_b_1 avg i(vin2) from=276u to=280u
.meas tran i_in3_sel_b_1 avg i(vin3) from=276u to=280u
.meas tran i_in0_sel_b_2 avg i(vin0) from=286u to=290u
.meas tran i_in1_sel_b_2 avg i(vin1) from=286u to=290u
.meas tran i_in2_sel_b_2 avg i(vin2) from=286u to=290u
.meas tran i_in3_sel_b_2 avg i(vin3) from=286u to=290u
.meas tran i_in0_sel_b_3 avg i(vin0) from=296u to=300u
.meas tran i_in1_sel_b_3 avg i(vin1) from=296u to=300u
.meas tran i_in2_sel_b_3 avg i(vin2) from=296u to=300u
.meas tran i_in3_sel_b_3 avg i(vin3) from=296u to=300u
.meas tran i_in0_sel_b_4 avg i(vin0) from=306u to=310u
.meas tran i_in1_sel_b_4 avg i(vin1) from=306u to=310u
.meas tran i_in2_sel_b_4 avg i(vin2) from=306u to=310u
.meas tran i_in3_sel_b_4 avg i(vin3) from=306u to=310u
.meas tran i_in0_pd_0 avg i(vin0) from=316u to=320u
.meas tran i_in1_pd_0 avg i(vin1) from=316u to=320u
.meas tran i_in2_pd_0 avg i(vin2) from=316u to=320u
.meas tran i_in3_pd_0 avg i(vin3) from=316u to=320u
.meas tran i_in0_pd_1 avg i(vin0) from=326u to=330u
.meas tran i_in1_pd_1 avg i(vin1) from=326u to=330u
.meas tran i_in2_pd_1 avg i(vin2) from=326u to=330u
.meas tran i_in3_pd_1 avg i(vin3) from=326u to=330u
.meas tran i_in0_pd_2 avg i(vin0) from=336u to=340u
.meas tran i_in1_pd_2 avg i(vin1) from=336u to=340u
.meas tran i_in2_pd_2 avg i(vin2) from=336u to=340u
.meas tran i_in3_pd_2 avg i(vin3) from=336u to=340u
.meas tran i_in0_pd_3 avg i(vin0) from=346u to=350u
.meas tran i_in1_pd_3 avg i(vin1) from=346u to=350u
.meas tran i_in2_pd_3 avg i(vin2) from=346u to=350u
.meas tran i_in3_pd_3 avg i(vin3) from=346u to=350u
.meas tran i_in0_pd_4 avg i(vin0) from=356u to=360u
.meas tran i_in1_pd_4 avg i(vin1) from=356u to=360u
.meas tran i_in2_pd_4 avg i(vin2) from=356u to=360u
.meas tran i_in3_pd_4 avg i(vin3) from=356u to=360u

* LARGEST MAGNITUDE BY PIN ROLE
.meas tran m_ulo_a_selected param='max(max(max(abs(i_in0_ulo_a_0),abs(i_in0_ulo_a_1)),max(abs(i_in0_ulo_a_2),abs(i_in0_ulo_a_3))),abs(i_in0_ulo_a_4))'
.meas tran m_ulo_a_unselected_sel_low param='max(max(max(max(abs(i_in1_ulo_a_0),abs(i_in2_ulo_a_0)),max(abs(i_in3_ulo_a_0),abs(i_in1_ulo_a_1))),max(max(abs(i_in2_ulo_a_1),abs(i_in3_ulo_a_1)),max(abs(i_in1_ulo_a_2),abs(i_in2_ulo_a_2)))),max(max(max(abs(i_in3_ulo_a_2),abs(i_in1_ulo_a_3)),max(abs(i_in2_ulo_a_3),abs(i_in3_ulo_a_3))),max(max(abs(i_in1_ulo_a_4),abs(i_in2_ulo_a_4)),abs(i_in3_ulo_a_4))))'
.meas tran m_uhi_a_selected param='max(max(max(abs(i_in0_uhi_a_0),abs(i_in0_uhi_a_1)),max(abs(i_in0_uhi_a_2),abs(i_in0_uhi_a_3))),abs(i_in0_uhi_a_4))'
.meas tran m_uhi_a_unselected_sel_high param='max(max(max(max(abs(i_in1_uhi_a_0),abs(i_in2_uhi_a_0)),max(abs(i_in3_uhi_a_0),abs(i_in1_uhi_a_1))),max(max(abs(i_in2_uhi_a_1),abs(i_in3_uhi_a_1)),max(abs(i_in1_uhi_a_2),abs(i_in2_uhi_a_2)))),max(max(max(abs(i_in3_uhi_a_2),abs(i_in1_uhi_a_3)),max(abs(i_in2_uhi_a_3),abs(i_in3_uhi_a_3))),max(max(abs(i_in1_uhi_a_4),abs(i_in2_uhi_a_4)),abs(i_in3_uhi_a_4))))'
.meas tran m_sel_a_selected param='max(max(max(abs(i_in0_sel_a_0),abs(i_in0_sel_a_1)),max(abs(i_in0_sel_a_2),abs(i_in0_sel_a_3))),abs(i_in0_sel_a_4))'
.meas tran m_sel_a_unselected_sel_swept param='max(max(max(max(abs(i_in1_sel_a_0),abs(i_in2_sel_a_0)),max(abs(i_in3_sel_a_0),abs(i_in1_sel_a_1))),max(max(abs(i_in2_sel_a_1),abs(i_in3_sel_a_1)),max(abs(i_in1_sel_a_2),abs(i_in2_sel_a_2)))),max(max(max(abs(i_in3_sel_a_2),abs(i_in1_sel_a_3)),max(abs(i_in2_sel_a_3),abs(i_in3_sel_a_3))),max(max(abs(i_in1_sel_a_4),abs(i_in2_sel_a_4)),abs(i_in3_sel_a_4))))'
.meas tran m_ulo_b_unselected_sel_low param='max(max(max(max(abs(i_in0_ulo_b_0),abs(i_in1_ulo_b_0)),max(abs(i_in2_ulo_b_0),abs(i_in0_ulo_b_1))),max(max(abs(i_in1_ulo_b_1),abs(i_in2_ulo_b_1)),max(abs(i_in0_ulo_b_2),abs(i_in1_ulo_b_2)))),max(max(max(abs(i_in2_ulo_b_2),abs(i_in0_ulo_b_3)),max(abs(i_in1_ulo_b_3),abs(i_in2_ulo_b_3))),max(max(abs(i_in0_ulo_b_4),abs(i_in1_ulo_b_4)),abs(i_in2_ulo_b_4))))'
.meas tran m_ulo_b_selected param='max(max(max(abs(i_in3_ulo_b_0),abs(i_in3_ulo_b_1)),max(abs(i_in3_ulo_b_2),abs(i_in3_ulo_b_3))),abs(i_in3_ulo_b_4))'
.meas tran m_uhi_b_unselected_sel_high param='max(max(max(max(abs(i_in0_uhi_b_0),abs(i_in1_uhi_b_0)),max(abs(i_in2_uhi_b_0),abs(i_in0_uhi_b_1))),max(max(abs(i_in1_uhi_b_1),abs(i_in2_uhi_b_1)),max(abs(i_in0_uhi_b_2),abs(i_in1_uhi_b_2)))),max(max(max(abs(i_in2_uhi_b_2),abs(i_in0_uhi_b_3)),max(abs(i_in1_uhi_b_3),abs(i_in2_uhi_b_3))),max(max(abs(i_in0_uhi_b_4),abs(i_in1_uhi_b_4)),abs(i_in2_uhi_b_4))))'
.meas tran m_uhi_b_selected param='max(max(max(abs(i_in3_uhi_b_0),abs(i_in3_uhi_b_1)),max(abs(i_in3_uhi_b_2),abs(i_in3_uhi_b_3))),abs(i_in3_uhi_b_4))'
.meas tran m_sel_b_unselected_sel_swept param='max(max(max(max(abs(i_in0_sel_b_0),abs(i_in1_sel_b_0)),max(abs(i_in2_sel_b_0),abs(i_in0_sel_b_1))),max(max(abs(i_in1_sel_b_1),abs(i_in2_sel_b_1)),max(abs(i_in0_sel_b_2),abs(i_in1_sel_b_2)))),max(max(max(abs(i_in2_sel_b_2),abs(i_in0_sel_b_3)),max(abs(i_in1_sel_b_3),abs(i_in2_sel_b_3))),max(max(abs(i_in0_sel_b_4),abs(i_in1_sel_b_4)),abs(i_in2_sel_b_4))))'
.meas tran m_sel_b_selected param='max(max(max(abs(i_in3_sel_b_0),abs(i_in3_sel_b_1)),max(abs(i_in3_sel_b_2),abs(i_in3_sel_b_3))),abs(i_in3_sel_b_4))'
.meas tran m_pd_powerdown param='max(max(max(max(max(abs(i_in0_pd_0),abs(i_in1_pd_0)),max(abs(i_in2_pd_0),abs(i_in3_pd_0))),max(max(abs(i_in0_pd_1),abs(i_in1_pd_1)),max(abs(i_in2_pd_1),abs(i_in3_pd_1)))),max(max(max(abs(i_in0_pd_2),abs(i_in1_pd_2)),max(abs(i_in2_pd_2),abs(i_in3_pd_2))),max(max(abs(i_in0_pd_3),abs(i_in1_pd_3)),max(abs(i_in2_pd_3),abs(i_in3_pd_3))))),max(max(abs(i_in0_pd_4),abs(i_in1_pd_4)),max(abs(i_in2_pd_4),abs(i_in3_pd_4))))'
.meas tran i_selected_max_na param='1e9*max(max(max(m_ulo_a_selected,m_uhi_a_selected),max(m_sel_a_selected,m_ulo_b_selected)),max(m_uhi_b_selected,m_sel_b_selected))'
.meas tran i_unselected_sel_low_max_na param='1e9*max(m_ulo_a_unselected_sel_low,m_ulo_b_unselected_sel_low)'
.meas tran i_unselected_sel_high_max_na param='1e9*max(m_uhi_a_unselected_sel_high,m_uhi_b_unselected_sel_high)'
.meas tran i_unselected_sel_swept_max_na param='1e9*max(m_sel_a_unselected_sel_swept,m_sel_b_unselected_sel_swept)'
.meas tran i_powerdown_max_na param='1e9*m_pd_powerdown'
.meas tran i_pin_max_na param='max(max(max(i_selected_max_na,i_unselected_sel_low_max_na),max(i_unselected_sel_high_max_na,i_unselected_sel_swept_max_na)),i_powerdown_max_na)'

* DEVICE SHARES OF PIN 0 AT 0 V, unselected beside a selected pin at vdd and selected
.save @n.xdut.xesd0.xm2.nsg13_hv_pmos[ids]
.save @n.xdut.xesd0.xm1.nsg13_hv_nmos[ids]
.save @n.xdut.xesd0.xm4.nsg13_lv_pmos[ids]
.save @n.xdut.xesd0.xm3.nsg13_lv_nmos[ids]
.save @n.xdut.xmux.x0.xm1.nsg13_lv_nmos[ids]
.save @n.xdut.xmux.x0.xm2.nsg13_lv_pmos[ids]
.save i(vin0) i(vin1) i(vin2) i(vin3)
.meas tran d_unselected_hv_pmos avg @n.xdut.xesd0.xm2.nsg13_hv_pmos[ids] from=216u to=220u
.meas tran share_unselected_hv_pmos_na param='abs(d_unselected_hv_pmos)*1e9'
.meas tran d_unselected_hv_nmos avg @n.xdut.xesd0.xm1.nsg13_hv_nmos[ids] from=216u to=220u
.meas tran share_unselected_hv_nmos_na param='abs(d_unselected_hv_nmos)*1e9'
.meas tran d_unselected_lv_pmos avg @n.xdut.xesd0.xm4.nsg13_lv_pmos[ids] from=216u to=220u
.meas tran share_unselected_lv_pmos_na param='abs(d_unselected_lv_pmos)*1e9'
.meas tran d_unselected_lv_nmos avg @n.xdut.xesd0.xm3.nsg13_lv_nmos[ids] from=216u to=220u
.meas tran share_unselected_lv_nmos_na param='abs(d_unselected_lv_nmos)*1e9'
.meas tran d_unselected_outer_nmos avg @n.xdut.xmux.x0.xm1.nsg13_lv_nmos[ids] from=216u to=220u
.meas tran share_unselected_outer_nmos_na param='abs(d_unselected_outer_nmos)*1e9'
.meas tran d_unselected_outer_pmos avg @n.xdut.xmux.x0.xm2.nsg13_lv_pmos[ids] from=216u to=220u
.meas tran share_unselected_outer_pmos_na param='abs(d_unselected_outer_pmos)*1e9'
.meas tran d_selected_hv_pmos avg @n.xdut.xesd0.xm2.nsg13_hv_pmos[ids] from=116u to=120u
.meas tran share_selected_hv_pmos_na param='abs(d_selected_hv_pmos)*1e9'
.meas tran d_selected_hv_nmos avg @n.xdut.xesd0.xm1.nsg13_hv_nmos[ids] from=116u to=120u
.meas tran share_selected_hv_nmos_na param='abs(d_selected_hv_nmos)*1e9'
.meas tran d_selected_lv_pmos avg @n.xdut.xesd0.xm4.nsg13_lv_pmos[ids] from=116u to=120u
.meas tran share_selected_lv_pmos_na param='abs(d_selected_lv_pmos)*1e9'
.meas tran d_selected_lv_nmos avg @n.xdut.xesd0.xm3.nsg13_lv_nmos[ids] from=116u to=120u
.meas tran share_selected_lv_nmos_na param='abs(d_selected_lv_nmos)*1e9'
.meas tran d_selected_outer_nmos avg @n.xdut.xmux.x0.xm1.nsg13_lv_nmos[ids] from=116u to=120u
.meas tran share_selected_outer_nmos_na param='abs(d_selected_outer_nmos)*1e9'
.meas tran d_selected_outer_pmos avg @n.xdut.xmux.x0.xm2.nsg13_lv_pmos[ids] from=116u to=120u
.meas tran share_selected_outer_pmos_na param='abs(d_selected_outer_pmos)*1e9'

.end

