v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=iref}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=pd}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=pd_b}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=vss}
T {REFERENCE INPUT} -150 -350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ibias series switch; wide for a small drop at ss_cold,
where its gate has only 0.6 V of drive} 100 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MPDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate pull-down, holds leakage only} 120 160 0 0 0.2 0.2 {}
T {NMOS BIAS MIRROR} 540 -250 0 0 0.4 0.4 {}
T {4:5, so iref is 2.5 uA from 2 uA in, the current the buffer is sized for.
0.5/10 um runs in strong enough inversion that DIBL between nb and iref moves the ratio
by a few percent only, and 5 um2 a unit keeps the offset between the sides near 1.2 mV} 540 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MDUM1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MD1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MD2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MD3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MD4 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=ML1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=ML2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=ML3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=ML4 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=ML5 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MDUM2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MDUM1, MDUM2: dummies at the ends of the mirror row, every terminal on vss,
so that the edge units see the same surroundings as the inner ones} 380 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 100 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 2380 100 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -150 -250 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -60 -150 0 0 {name=l2 lab=pd_b}
C {lab_pin.sym} 27.5 -95 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -150 0 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 140 100 0 0 {name=l5 lab=pd}
C {lab_pin.sym} 2450 -100 0 1 {name=l6 lab=iref}
C {lab_pin.sym} -150 250 0 0 {name=l7 lab=vss}
N -150 -250 20 -250 {lab=ibias}
N 20 -180 20 -250 {lab=ibias}
N -20 -150 -60 -150 {lab=pd_b}
N 20 -150 27.5 -150 {lab=vss}
N 27.5 -150 27.5 -95 {lab=vss}
N 20 -120 20 0 {lab=nb}
N -150 0 20 0 {lab=nb}
N 20 0 220 0 {lab=nb}
N 220 70 220 0 {lab=nb}
N 180 100 140 100 {lab=pd}
N 220 100 220 130 {lab=vss}
N 220 130 220 250 {lab=vss}
N -150 250 220 250 {lab=vss}
N 220 0 560 0 {lab=nb}
N 560 0 620 0 {lab=nb}
N 620 0 760 0 {lab=nb}
N 760 0 820 0 {lab=nb}
N 820 0 960 0 {lab=nb}
N 960 0 1020 0 {lab=nb}
N 1020 0 1160 0 {lab=nb}
N 1160 0 1220 0 {lab=nb}
N 1220 0 1360 0 {lab=nb}
N 1360 0 1560 0 {lab=nb}
N 1560 0 1760 0 {lab=nb}
N 1760 0 1960 0 {lab=nb}
N 1960 0 2160 0 {lab=nb}
N 580 100 560 100 {lab=nb}
N 560 100 560 0 {lab=nb}
N 620 70 620 0 {lab=nb}
N 780 100 760 100 {lab=nb}
N 760 100 760 0 {lab=nb}
N 820 70 820 0 {lab=nb}
N 980 100 960 100 {lab=nb}
N 960 100 960 0 {lab=nb}
N 1020 70 1020 0 {lab=nb}
N 1180 100 1160 100 {lab=nb}
N 1160 100 1160 0 {lab=nb}
N 1220 70 1220 0 {lab=nb}
N 1380 100 1360 100 {lab=nb}
N 1360 100 1360 0 {lab=nb}
N 1420 70 1420 -100 {lab=iref}
N 1580 100 1560 100 {lab=nb}
N 1560 100 1560 0 {lab=nb}
N 1620 70 1620 -100 {lab=iref}
N 1780 100 1760 100 {lab=nb}
N 1760 100 1760 0 {lab=nb}
N 1820 70 1820 -100 {lab=iref}
N 1980 100 1960 100 {lab=nb}
N 1960 100 1960 0 {lab=nb}
N 2020 70 2020 -100 {lab=iref}
N 2180 100 2160 100 {lab=nb}
N 2160 100 2160 0 {lab=nb}
N 2220 70 2220 -100 {lab=iref}
N 1420 -100 1620 -100 {lab=iref}
N 1620 -100 1820 -100 {lab=iref}
N 1820 -100 2020 -100 {lab=iref}
N 2020 -100 2220 -100 {lab=iref}
N 2220 -100 2450 -100 {lab=iref}
N 420 70 420 100 {lab=vss}
N 420 100 420 130 {lab=vss}
N 420 130 420 250 {lab=vss}
N 620 100 620 130 {lab=vss}
N 620 130 620 250 {lab=vss}
N 820 100 820 130 {lab=vss}
N 820 130 820 250 {lab=vss}
N 1020 100 1020 130 {lab=vss}
N 1020 130 1020 250 {lab=vss}
N 1220 100 1220 130 {lab=vss}
N 1220 130 1220 250 {lab=vss}
N 1420 100 1420 130 {lab=vss}
N 1420 130 1420 250 {lab=vss}
N 1620 100 1620 130 {lab=vss}
N 1620 130 1620 250 {lab=vss}
N 1820 100 1820 130 {lab=vss}
N 1820 130 1820 250 {lab=vss}
N 2020 100 2020 130 {lab=vss}
N 2020 130 2020 250 {lab=vss}
N 2220 100 2220 130 {lab=vss}
N 2220 130 2220 250 {lab=vss}
N 2420 70 2420 100 {lab=vss}
N 2420 100 2420 130 {lab=vss}
N 2420 130 2420 250 {lab=vss}
N 220 250 420 250 {lab=vss}
N 420 250 620 250 {lab=vss}
N 620 250 820 250 {lab=vss}
N 820 250 1020 250 {lab=vss}
N 1020 250 1220 250 {lab=vss}
N 1220 250 1420 250 {lab=vss}
N 1420 250 1620 250 {lab=vss}
N 1620 250 1820 250 {lab=vss}
N 1820 250 2020 250 {lab=vss}
N 2020 250 2220 250 {lab=vss}
N 2220 250 2420 250 {lab=vss}
