v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -420 0 0 {name=p1 lab=pad}
C {iopin.sym} -400 -390 0 0 {name=p2 lab=core}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p4 lab=vss}
T {PRIMARY CLAMPS} 0 -420 0 0 0.4 0.4 {}
T {SECONDARY CLAMPS} 1400 90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M2 l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {primary to vdd, 10 fingers. The diodes carry
the pulse, so the width is set by leakage:
0.51 nA at ff_hot with the pin at 0 V} 200 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M1 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {primary to vss, 10 fingers. The diodes carry
the pulse, so the width is set by leakage:
0.30 nA at ff_hot with the pin at vdd} 200 65 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 600 -100 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {sg13g2_pr/diodevdd_2kv.sym} 850 -100 0 0 {name=D2 model=diodevdd_2kv m=1 spiceprefix=X}
T {pulse path to vdd, two kit 2 kV diodes. With one,
the pad would rise 2.4 V above the kit pad at 1.2 A.
1 pA each at ff_hot} 560 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 600 100 0 0 {name=D3 model=diodevss_2kv m=1 spiceprefix=X}
C {sg13g2_pr/diodevss_2kv.sym} 850 100 0 0 {name=D4 model=diodevss_2kv m=1 spiceprefix=X}
T {pulse path from vss, two kit 2 kV diodes,
as D1 and D2} 560 240 0 0 0.2 0.2 {}
C {capa.sym} 1000 100 0 0 {name=cw1 m=1 value=20f}
T {pad trace to the cell} 1060 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 30 0 0 {name=R1 w=2e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.0 kOhm, 2 um wide: 1.3 mA/um with 5 V
across it, against 6.8 mA/um in the kit pad} 1265 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 290 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 380 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {secondary to vdd, two in series, 0.3 um wide to
spread the pulse current: 0.29 nA at ff_hot. Longer
lv devices leak more, so the stack stays at 0.13 um} 1650 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 580 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 670 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {secondary to vss, two in series: 0.07 nA at
ff_hot against 0.29 nA for one 0.15/0.13 um
device, and a far smaller mismatch tail} 1650 650 0 0 0.2 0.2 {}
C {capa.sym} 2050 580 0 0 {name=cw2 m=1 value=5f}
T {core to the switch} 2110 570 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 -200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 0 200 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 550 -100 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 800 -100 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 550 100 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 800 100 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1400 200 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 1400 760 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 2150 480 0 1 {name=l10 lab=core}
N -100 0 120 0 {lab=pad}
N 120 0 600 0 {lab=pad}
N 600 0 850 0 {lab=pad}
N 850 0 1000 0 {lab=pad}
N 1000 0 1250 0 {lab=pad}
N 0 -200 60 -200 {lab=vdd}
N 60 -200 120 -200 {lab=vdd}
N 120 -200 600 -200 {lab=vdd}
N 600 -200 850 -200 {lab=vdd}
N 0 200 60 200 {lab=vss}
N 60 200 120 200 {lab=vss}
N 120 200 600 200 {lab=vss}
N 600 200 850 200 {lab=vss}
N 850 200 1000 200 {lab=vss}
N 120 -70 120 0 {lab=pad}
N 120 -200 120 -130 {lab=vdd}
N 80 -100 60 -100 {lab=vdd}
N 60 -200 60 -100 {lab=vdd}
N 120 -130 120 -100 {lab=vdd}
N 120 0 120 70 {lab=pad}
N 120 130 120 200 {lab=vss}
N 80 100 60 100 {lab=vss}
N 60 100 60 200 {lab=vss}
N 120 100 120 130 {lab=vss}
N 600 -200 600 -130 {lab=vdd}
N 600 -70 600 0 {lab=pad}
N 570 -100 550 -100 {lab=vss}
N 600 0 600 70 {lab=pad}
N 600 130 600 200 {lab=vss}
N 570 100 550 100 {lab=vdd}
N 850 -200 850 -130 {lab=vdd}
N 850 -70 850 0 {lab=pad}
N 820 -100 800 -100 {lab=vss}
N 850 0 850 70 {lab=pad}
N 850 130 850 200 {lab=vss}
N 820 100 800 100 {lab=vdd}
N 1000 0 1000 70 {lab=pad}
N 1000 130 1000 200 {lab=vss}
N 1250 60 1250 480 {lab=core}
N 1250 480 1520 480 {lab=core}
N 1520 480 2050 480 {lab=core}
N 2050 480 2150 480 {lab=core}
N 1400 200 1450 200 {lab=vdd}
N 1450 200 1520 200 {lab=vdd}
N 1520 200 1600 200 {lab=vdd}
N 1400 760 1450 760 {lab=vss}
N 1450 760 1520 760 {lab=vss}
N 1520 760 1600 760 {lab=vss}
N 1600 760 2050 760 {lab=vss}
N 1520 200 1520 260 {lab=vdd}
N 1520 320 1520 350 {}
N 1520 410 1520 480 {lab=core}
N 1480 290 1450 290 {lab=vdd}
N 1480 380 1450 380 {lab=vdd}
N 1450 200 1450 290 {lab=vdd}
N 1450 290 1450 380 {lab=vdd}
N 1520 260 1520 290 {lab=vdd}
N 1520 380 1600 380 {lab=vdd}
N 1600 200 1600 380 {lab=vdd}
N 1520 480 1520 550 {lab=core}
N 1520 610 1520 640 {}
N 1520 700 1520 760 {lab=vss}
N 1480 580 1450 580 {lab=vss}
N 1480 670 1450 670 {lab=vss}
N 1450 580 1450 670 {lab=vss}
N 1450 670 1450 760 {lab=vss}
N 1520 580 1600 580 {lab=vss}
N 1600 580 1600 760 {lab=vss}
N 1520 670 1520 700 {lab=vss}
N 2050 480 2050 550 {lab=core}
N 2050 610 2050 760 {lab=vss}
