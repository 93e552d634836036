v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=pad}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=core}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M2 l=0.4u w=360u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=pad}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
T {primary to vdd, width is what the leakage budget leaves (1.9 nA at ff_hot)} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M1 l=0.45u w=500u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=pad}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {primary to vss, width is what the leakage budget leaves (1.5 nA at ff_hot)} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 150 0 0 {name=R1 w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 120 0 1 {name=l13 lab=pad}
C {lab_pin.sym} 400 180 0 1 {name=l14 lab=core}
T {1.5 kOhm limits secondary current, 1 um wide for the pulse} 430 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=core}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=vdd}
T {secondary, minimum size behind R1 (0.4 nA at ff_hot)} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l19 lab=core}
C {lab_pin.sym} 780 300 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 820 330 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l22 lab=vss}
T {secondary, minimum size behind R1 (0.3 nA at ff_hot)} 860 340 0 0 0.2 0.2 {}
C {capa.sym} 0 550 0 0 {name=cw1 m=1 value=20f}
C {lab_pin.sym} 0 520 0 1 {name=l23 lab=pad}
C {lab_pin.sym} 0 580 0 1 {name=l24 lab=vss}
T {pad trace to the cell} 30 590 0 0 0.2 0.2 {}
C {capa.sym} 400 550 0 0 {name=cw2 m=1 value=5f}
C {lab_pin.sym} 400 520 0 1 {name=l25 lab=core}
C {lab_pin.sym} 400 580 0 1 {name=l26 lab=vss}
T {core to the switch} 430 590 0 0 0.2 0.2 {}
