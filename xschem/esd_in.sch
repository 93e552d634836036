v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -350 0 0 {name=p1 lab=pad}
C {iopin.sym} -500 -320 0 0 {name=p2 lab=core}
C {iopin.sym} -500 -290 0 0 {name=p3 lab=vdd}
C {iopin.sym} -500 -260 0 0 {name=p4 lab=vss}
T {PRIMARY CLAMPS} -150 -330 0 0 0.4 0.4 {}
T {SECONDARY CLAMPS} 720 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M2 l=0.4u w=360u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
T {primary to vdd, width is what the
leakage budget leaves (1.9 nA at ff_hot)} 100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1 l=0.45u w=500u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
T {primary to vss, width is what the
leakage budget leaves (1.5 nA at ff_hot)} 100 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 30 0 0 {name=R1 w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm limits secondary current, 1 um wide for the pulse} 615 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {secondary, minimum size
behind R1 (0.4 nA at ff_hot)} 890 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {secondary, minimum size
behind R1 (0.3 nA at ff_hot)} 890 340 0 0 0.2 0.2 {}
C {capa.sym} 350 100 0 0 {name=cw1 m=1 value=20f}
T {pad trace to the cell} 410 90 0 0 0.2 0.2 {}
C {capa.sym} 1100 360 0 0 {name=cw2 m=1 value=5f}
T {core to the switch} 1160 350 0 0 0.2 0.2 {}
C {lab_pin.sym} -150 -200 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -150 0 0 0 {name=l2 lab=pad}
C {lab_pin.sym} -150 200 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 740 170 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 740 430 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 1250 300 0 1 {name=l6 lab=core}
N -150 -200 -60 -200 {lab=vdd}
N -60 -200 20 -200 {lab=vdd}
N 20 -130 20 -200 {lab=vdd}
N 20 -100 20 -130 {lab=vdd}
N -20 -100 -60 -100 {lab=vdd}
N -60 -100 -60 -200 {lab=vdd}
N 20 -70 20 0 {lab=pad}
N -150 0 20 0 {lab=pad}
N 20 0 350 0 {lab=pad}
N 350 0 600 0 {lab=pad}
N 20 70 20 0 {lab=pad}
N 20 100 20 130 {lab=vss}
N 20 130 20 200 {lab=vss}
N -20 100 -60 100 {lab=vss}
N -60 100 -60 200 {lab=vss}
N -150 200 -60 200 {lab=vss}
N -60 200 20 200 {lab=vss}
N 20 200 350 200 {lab=vss}
N 350 70 350 0 {lab=pad}
N 350 130 350 200 {lab=vss}
N 600 60 600 300 {lab=core}
N 600 300 820 300 {lab=core}
N 820 300 1100 300 {lab=core}
N 1100 300 1250 300 {lab=core}
N 740 170 820 170 {lab=vdd}
N 820 210 820 170 {lab=vdd}
N 820 240 820 210 {lab=vdd}
N 780 240 740 240 {lab=vdd}
N 740 240 740 170 {lab=vdd}
N 820 270 820 300 {lab=core}
N 820 330 820 300 {lab=core}
N 820 360 820 390 {lab=vss}
N 820 390 820 430 {lab=vss}
N 780 360 740 360 {lab=vss}
N 740 360 740 430 {lab=vss}
N 740 430 820 430 {lab=vss}
N 820 430 1100 430 {lab=vss}
N 1100 330 1100 300 {lab=core}
N 1100 390 1100 430 {lab=vss}
