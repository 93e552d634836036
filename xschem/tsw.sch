v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=pin}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=inp}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=on}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=on_b}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l8 lab=pin}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=on}
C {lab_pin.sym} 20 330 0 1 {name=l10 lab=mid}
C {lab_pin.sym} 20 300 0 1 {name=l11 lab=vss}
T {outer, 7.5 kOhm at ss_cold 0.40 V, 1.1 nA off at ff_hot} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=pin}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=on_b}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=vdd}
T {below threshold over 0.15 to 0.40 V, minimum width, long for low leakage} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l16 lab=mid}
C {lab_pin.sym} 480 300 0 0 {name=l17 lab=on}
C {lab_pin.sym} 520 330 0 1 {name=l18 lab=inp}
C {lab_pin.sym} 520 300 0 1 {name=l19 lab=vss}
T {inner, same as M1} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l20 lab=mid}
C {lab_pin.sym} 480 0 0 0 {name=l21 lab=on_b}
C {lab_pin.sym} 520 30 0 1 {name=l22 lab=inp}
C {lab_pin.sym} 520 0 0 1 {name=l23 lab=vdd}
T {same as M2} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=l24 lab=mid}
C {lab_pin.sym} 230 600 0 0 {name=l25 lab=on_b}
C {lab_pin.sym} 270 630 0 1 {name=l26 lab=out}
C {lab_pin.sym} 270 600 0 1 {name=l27 lab=vss}
T {shunt to out, carries only the leakage of M1 and M2} 310 640 0 0 0.2 0.2 {}
C {capa.sym} 0 850 0 0 {name=cw1 m=1 value=2f}
C {lab_pin.sym} 0 820 0 1 {name=l28 lab=mid}
C {lab_pin.sym} 0 880 0 1 {name=l29 lab=vss}
T {mid node} 30 890 0 0 0.2 0.2 {}
C {capa.sym} 300 850 0 0 {name=cw2 m=1 value=5f}
C {lab_pin.sym} 300 820 0 1 {name=l30 lab=inp}
C {lab_pin.sym} 300 880 0 1 {name=l31 lab=vss}
T {share of the inp bus} 330 890 0 0 0.2 0.2 {}
C {capa.sym} 600 850 0 0 {name=cw3 m=1 value=5f}
C {lab_pin.sym} 600 820 0 1 {name=l32 lab=out}
C {lab_pin.sym} 600 880 0 1 {name=l33 lab=vss}
T {share of the out bus} 630 890 0 0 0.2 0.2 {}
