v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=o1}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=fbs}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=pd_b}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
T {COMMON-SOURCE STAGE} -100 -300 0 0 0.4 0.4 {}
T {weak inversion, so Vdsat stays under 0.1 V with out at 0.15 V; W puts its Vgs within a few mV of the mirror diode at every corner} -100 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -150 0 0 {name=MCS1 l=1u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -150 0 0 {name=l1 lab=o1}
C {lab_pin.sym} -80 -180 0 1 {name=l2 lab=out}
C {lab_pin.sym} -80 -120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -80 -150 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=MCS2 l=1u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -150 0 0 {name=l5 lab=o1}
C {lab_pin.sym} 120 -180 0 1 {name=l6 lab=out}
C {lab_pin.sym} 120 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -150 0 1 {name=l8 lab=vss}
T {MILLER COMPENSATION} 300 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 300 -150 0 0 {name=RZ w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -180 0 1 {name=l9 lab=o1}
C {lab_pin.sym} 300 -120 0 1 {name=l10 lab=nz}
T {about 10 kOhm, near 1/gm of the CS stage, zero moved out of the right half-plane} 330 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l11 lab=nz}
C {lab_pin.sym} 300 30 0 1 {name=l12 lab=out}
T {2.4 pF: unity gain near 2 MHz with 2 pF load; bottom plate on out} 330 -10 0 0 0.2 0.2 {}
T {FEEDBACK AND POWER-DOWN SWITCHES} -100 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 250 0 0 {name=MSER l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 250 0 0 {name=l13 lab=pd_b}
C {lab_pin.sym} -80 220 0 1 {name=l14 lab=fbs}
C {lab_pin.sym} -80 280 0 1 {name=l15 lab=fb}
C {lab_pin.sym} -80 250 0 1 {name=l16 lab=vss}
T {feedback series switch; keeps the fb pull-up off out and the ADC capacitor} -100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MDOUT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l17 lab=pd}
C {lab_pin.sym} 220 220 0 1 {name=l18 lab=out}
C {lab_pin.sym} 220 280 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l20 lab=vss}
T {out pull-down; discharges 2 pF in well under a microsecond} 200 140 0 0 0.2 0.2 {}
T {WIRE LOADS} -100 350 0 0 0.4 0.4 {}
C {capa.sym} -100 450 0 0 {name=cw1 value=15f}
C {lab_pin.sym} -100 420 0 0 {name=l21 lab=out}
C {lab_pin.sym} -100 480 0 0 {name=l22 lab=vss}
C {capa.sym} 0 450 0 0 {name=cw2 value=5f}
C {lab_pin.sym} 0 420 0 0 {name=l23 lab=nz}
C {lab_pin.sym} 0 480 0 0 {name=l24 lab=vss}
C {capa.sym} 100 450 0 0 {name=cw3 value=4f}
C {lab_pin.sym} 100 420 0 0 {name=l25 lab=fbs}
C {lab_pin.sym} 100 480 0 0 {name=l26 lab=vss}
