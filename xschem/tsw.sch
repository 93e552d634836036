v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -550 -400 0 0 {name=p1 lab=pin}
C {iopin.sym} -550 -370 0 0 {name=p2 lab=inp}
C {iopin.sym} -550 -340 0 0 {name=p3 lab=out}
C {ipin.sym} -550 -310 0 0 {name=p4 lab=on}
C {ipin.sym} -550 -280 0 0 {name=p5 lab=on_b}
C {iopin.sym} -550 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -550 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {outer, 7.5 kOhm at ss_cold 0.40 V,
1.1 nA off at ff_hot} 100 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=M2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {below threshold over 0.15 to 0.40 V,
minimum width, long for low leakage} 600 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inner, same as M1} 100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 50 0 0 {name=M4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M2} 600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt to out, carries only
the leakage of M1 and M2} 1000 40 0 0 0.2 0.2 {}
C {capa.sym} 300 20 0 0 {name=cw1 m=1 value=2f}
T {mid node} 350 10 0 0 0.2 0.2 {}
C {capa.sym} 300 210 0 0 {name=cw2 m=1 value=5f}
T {share of the inp bus} 360 200 0 0 0.2 0.2 {}
C {capa.sym} 1150 210 0 0 {name=cw3 m=1 value=5f}
T {share of the out bus} 1210 200 0 0 0.2 0.2 {}
C {lab_pin.sym} -150 -250 0 0 {name=l1 lab=pin}
C {lab_pin.sym} -150 -50 0 0 {name=l2 lab=mid}
C {lab_pin.sym} -150 150 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 1300 150 0 1 {name=l4 lab=out}
C {lab_pin.sym} -60 -150 0 0 {name=l5 lab=on}
C {lab_pin.sym} -60 50 0 0 {name=l6 lab=on}
C {lab_pin.sym} 440 -150 0 0 {name=l7 lab=on_b}
C {lab_pin.sym} 440 50 0 0 {name=l8 lab=on_b}
C {lab_pin.sym} 840 50 0 0 {name=l9 lab=on_b}
C {lab_pin.sym} 27.5 -95 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 527.5 -205 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 27.5 105 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 527.5 -5 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 927.5 105 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 300 70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 300 260 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1150 260 0 1 {name=l17 lab=vss}
N -150 -250 20 -250 {lab=pin}
N 20 -250 520 -250 {lab=pin}
N 20 -180 20 -250 {lab=pin}
N 520 -180 520 -250 {lab=pin}
N -20 -150 -60 -150 {lab=on}
N 480 -150 440 -150 {lab=on_b}
N 20 -150 27.5 -150 {lab=vss}
N 27.5 -150 27.5 -95 {lab=vss}
N 520 -150 527.5 -150 {lab=vdd}
N 527.5 -150 527.5 -205 {lab=vdd}
N 20 -120 20 -50 {lab=mid}
N 520 -120 520 -50 {lab=mid}
N -150 -50 20 -50 {lab=mid}
N 20 -50 300 -50 {lab=mid}
N 300 -50 520 -50 {lab=mid}
N 520 -50 920 -50 {lab=mid}
N 300 -10 300 -50 {lab=mid}
N 300 50 300 70 {lab=vss}
N 20 20 20 -50 {lab=mid}
N 520 20 520 -50 {lab=mid}
N 920 20 920 -50 {lab=mid}
N -20 50 -60 50 {lab=on}
N 480 50 440 50 {lab=on_b}
N 880 50 840 50 {lab=on_b}
N 20 50 27.5 50 {lab=vss}
N 27.5 50 27.5 105 {lab=vss}
N 520 50 527.5 50 {lab=vdd}
N 527.5 50 527.5 -5 {lab=vdd}
N 920 50 927.5 50 {lab=vss}
N 927.5 50 927.5 105 {lab=vss}
N 20 80 20 150 {lab=inp}
N 520 80 520 150 {lab=inp}
N -150 150 20 150 {lab=inp}
N 20 150 300 150 {lab=inp}
N 300 150 520 150 {lab=inp}
N 300 180 300 150 {lab=inp}
N 300 240 300 260 {lab=vss}
N 920 80 920 150 {lab=out}
N 920 150 1150 150 {lab=out}
N 1150 150 1300 150 {lab=out}
N 1150 180 1150 150 {lab=out}
N 1150 240 1150 260 {lab=vss}
