v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=iref}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=pd_b}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
T {REFERENCE INPUT} -100 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -150 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -150 0 0 {name=l1 lab=pd_b}
C {lab_pin.sym} -80 -180 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} -80 -120 0 1 {name=l3 lab=nb}
C {lab_pin.sym} -80 -150 0 1 {name=l4 lab=vss}
T {ibias series switch; wide for a small drop at ss_cold, where its gate has only 0.6 V of drive} -100 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=MPDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -150 0 0 {name=l5 lab=pd}
C {lab_pin.sym} 220 -180 0 1 {name=l6 lab=nb}
C {lab_pin.sym} 220 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -150 0 1 {name=l8 lab=vss}
T {gate pull-down, holds leakage only} 200 -230 0 0 0.2 0.2 {}
T {NMOS BIAS MIRROR} -100 0 0 0 0.4 0.4 {}
T {1:1, two units a side; L = 2 um for output resistance, 2 uA at modest overdrive} -100 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 150 0 0 {name=MD1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 150 0 0 {name=l9 lab=nb}
C {lab_pin.sym} -80 120 0 1 {name=l10 lab=nb}
C {lab_pin.sym} -80 180 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -80 150 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=MD2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 150 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 120 120 0 1 {name=l14 lab=nb}
C {lab_pin.sym} 120 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 150 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=ML1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 320 120 0 1 {name=l18 lab=iref}
C {lab_pin.sym} 320 180 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=ML2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 520 120 0 1 {name=l22 lab=iref}
C {lab_pin.sym} 520 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=l24 lab=vss}
T {WIRE LOADS} -100 250 0 0 0.4 0.4 {}
C {capa.sym} -100 350 0 0 {name=cw1 value=8f}
C {lab_pin.sym} -100 320 0 0 {name=l25 lab=nb}
C {lab_pin.sym} -100 380 0 0 {name=l26 lab=vss}
C {capa.sym} 0 350 0 0 {name=cw2 value=10f}
C {lab_pin.sym} 0 320 0 0 {name=l27 lab=iref}
C {lab_pin.sym} 0 380 0 0 {name=l28 lab=vss}
