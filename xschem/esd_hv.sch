v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -420 0 0 {name=p1 lab=pad}
C {iopin.sym} -400 -390 0 0 {name=p2 lab=core}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vdd_bias}
C {iopin.sym} -400 -330 0 0 {name=p4 lab=vss}
T {PRIMARY CLAMPS} 0 -420 0 0 0.4 0.4 {}
T {SECONDARY CLAMPS} 1400 90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M2 l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {primary to vdd_bias, 10 fingers. The diodes carry
the pulse, so the width is set by leakage:
0.56 nA at ff_hot with the pin at 0 V} 200 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M1 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {primary to vss, 10 fingers, as M2:
0.40 nA at ff_hot with the pin at vdd_bias} 200 65 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 600 -100 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {sg13g2_pr/diodevdd_2kv.sym} 850 -100 0 0 {name=D2 model=diodevdd_2kv m=1 spiceprefix=X}
T {pulse path to vdd_bias, two kit 2 kV diodes. With one,
the pad would rise 2.4 V above the kit pad at 1.2 A.
2 pA each at ff_hot} 560 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 600 100 0 0 {name=D3 model=diodevss_2kv m=1 spiceprefix=X}
C {sg13g2_pr/diodevss_2kv.sym} 850 100 0 0 {name=D4 model=diodevss_2kv m=1 spiceprefix=X}
T {pulse path from vss, two kit 2 kV diodes,
as D1 and D2} 560 240 0 0 0.2 0.2 {}
C {capa.sym} 1000 100 0 0 {name=cw1 m=1 value=20f}
T {pad trace to the cell} 1060 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 30 0 0 {name=R1 w=2e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.0 kOhm, 2 um wide as in esd_in: 0.8 mA/um at
most in the zaps. 1.8 to 2.2 kOhm over the corners,
in series with the line's 10 kOhm ahead of the divider} 1265 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 380 0 0 {name=M4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {secondary to vdd_bias, hv because the core side
follows the line while vdd is off. One 2 um device
takes under 0.8 mA/um in the zaps: 14 pA at ff_hot} 1650 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 580 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {secondary to vss, as M4: 13 pA at ff_hot} 1650 600 0 0 0.2 0.2 {}
C {capa.sym} 2050 580 0 0 {name=cw2 m=1 value=5f}
T {core to the divider} 2110 570 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 -200 0 0 {name=l2 lab=vdd_bias}
C {lab_pin.sym} 0 200 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 550 -100 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 800 -100 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 550 100 0 0 {name=l6 lab=vdd_bias}
C {lab_pin.sym} 800 100 0 0 {name=l7 lab=vdd_bias}
C {lab_pin.sym} 1400 300 0 0 {name=l8 lab=vdd_bias}
C {lab_pin.sym} 1400 760 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 2150 480 0 1 {name=l10 lab=core}
N -100 0 120 0 {lab=pad}
N 120 0 600 0 {lab=pad}
N 600 0 850 0 {lab=pad}
N 850 0 1000 0 {lab=pad}
N 1000 0 1250 0 {lab=pad}
N 0 -200 60 -200 {lab=vdd_bias}
N 60 -200 120 -200 {lab=vdd_bias}
N 120 -200 600 -200 {lab=vdd_bias}
N 600 -200 850 -200 {lab=vdd_bias}
N 0 200 60 200 {lab=vss}
N 60 200 120 200 {lab=vss}
N 120 200 600 200 {lab=vss}
N 600 200 850 200 {lab=vss}
N 850 200 1000 200 {lab=vss}
N 120 -70 120 0 {lab=pad}
N 120 -200 120 -130 {lab=vdd_bias}
N 80 -100 60 -100 {lab=vdd_bias}
N 60 -200 60 -100 {lab=vdd_bias}
N 120 -130 120 -100 {lab=vdd_bias}
N 120 0 120 70 {lab=pad}
N 120 130 120 200 {lab=vss}
N 80 100 60 100 {lab=vss}
N 60 100 60 200 {lab=vss}
N 120 100 120 130 {lab=vss}
N 600 -200 600 -130 {lab=vdd_bias}
N 600 -70 600 0 {lab=pad}
N 570 -100 550 -100 {lab=vss}
N 600 0 600 70 {lab=pad}
N 600 130 600 200 {lab=vss}
N 570 100 550 100 {lab=vdd_bias}
N 850 -200 850 -130 {lab=vdd_bias}
N 850 -70 850 0 {lab=pad}
N 820 -100 800 -100 {lab=vss}
N 850 0 850 70 {lab=pad}
N 850 130 850 200 {lab=vss}
N 820 100 800 100 {lab=vdd_bias}
N 1000 0 1000 70 {lab=pad}
N 1000 130 1000 200 {lab=vss}
N 1250 60 1250 480 {lab=core}
N 1250 480 1520 480 {lab=core}
N 1520 480 2050 480 {lab=core}
N 2050 480 2150 480 {lab=core}
N 1400 300 1450 300 {lab=vdd_bias}
N 1450 300 1520 300 {lab=vdd_bias}
N 1520 300 1600 300 {lab=vdd_bias}
N 1520 300 1520 350 {lab=vdd_bias}
N 1480 380 1450 380 {lab=vdd_bias}
N 1450 300 1450 380 {lab=vdd_bias}
N 1520 380 1600 380 {lab=vdd_bias}
N 1600 300 1600 380 {lab=vdd_bias}
N 1520 410 1520 480 {lab=core}
N 1400 760 1450 760 {lab=vss}
N 1450 760 1520 760 {lab=vss}
N 1520 760 1600 760 {lab=vss}
N 1600 760 2050 760 {lab=vss}
N 1520 480 1520 550 {lab=core}
N 1520 610 1520 760 {lab=vss}
N 1480 580 1450 580 {lab=vss}
N 1450 580 1450 760 {lab=vss}
N 1520 580 1600 580 {lab=vss}
N 1600 580 1600 760 {lab=vss}
N 2050 480 2050 550 {lab=core}
N 2050 610 2050 760 {lab=vss}
