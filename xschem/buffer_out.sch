v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -420 0 0 {name=p1 lab=o1}
C {iopin.sym} -600 -390 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=fbs}
C {iopin.sym} -600 -330 0 0 {name=p4 lab=fb}
C {ipin.sym} -600 -300 0 0 {name=p5 lab=pd}
C {ipin.sym} -600 -270 0 0 {name=p6 lab=pd_b}
C {iopin.sym} -600 -240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -210 0 0 {name=p8 lab=vss}
T {COMMON-SOURCE STAGE} -150 -350 0 0 0.4 0.4 {}
T {weak inversion, so Vdsat stays under 0.1 V with out at 0.15 V;
W puts its Vgs within a few mV of the mirror diode
at every corner} 300 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MCS1 l=1u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MCS2 l=1u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MILLER COMPENSATION} 450 -350 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 600 -190 0 0 {name=RZ w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 10 kOhm, near 1/gm of the CS stage,
zero moved out of the right half-plane} 260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -50 0 0 {name=CC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {2.4 pF: unity gain near 2 MHz with 2 pF load;
bottom plate on out} 700 -80 0 0 0.2 0.2 {}
T {FEEDBACK SWITCH} -150 320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MSER l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feedback series switch; keeps the fb pull-up
off out and the ADC capacitor} 300 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 120 0 0 {name=MDOUT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {out pull-down; discharges 2 pF
in well under a microsecond} 950 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -150 -250 0 0 {name=l1 lab=o1}
C {lab_pin.sym} 1350 0 0 1 {name=l2 lab=out}
C {lab_pin.sym} -150 250 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 790 120 0 0 {name=l4 lab=pd}
C {lab_pin.sym} 250 370 0 1 {name=l6 lab=fbs}
C {lab_pin.sym} 250 540 0 1 {name=l7 lab=fb}
C {lab_pin.sym} -60 450 0 0 {name=l8 lab=pd_b}
C {lab_pin.sym} 27.5 505 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1150 -110 0 1 {name=l11 lab=nz}
N -150 -250 -40 -250 {lab=o1}
N -40 -250 160 -250 {lab=o1}
N 160 -250 600 -250 {lab=o1}
N -40 -250 -40 120 {lab=o1}
N -40 120 -20 120 {lab=o1}
N 160 -250 160 120 {lab=o1}
N 160 120 180 120 {lab=o1}
N 20 90 20 0 {lab=out}
N 220 90 220 0 {lab=out}
N 20 0 220 0 {lab=out}
N 220 0 600 0 {lab=out}
N 600 0 870 0 {lab=out}
N 870 0 1200 0 {lab=out}
N 1200 0 1350 0 {lab=out}
N 20 120 20 150 {lab=vss}
N 220 120 220 150 {lab=vss}
N 20 150 20 250 {lab=vss}
N 220 150 220 250 {lab=vss}
N 600 -220 600 -250 {lab=o1}
N 600 -160 600 -110 {lab=nz}
N 600 -110 600 -80 {lab=nz}
N 600 -110 1050 -110 {lab=nz}
N 1050 -110 1150 -110 {lab=nz}
N 600 -20 600 0 {lab=out}
N 870 90 870 0 {lab=out}
N 870 120 870 150 {lab=vss}
N 870 150 870 250 {lab=vss}
N 830 120 790 120 {lab=pd}
N -150 250 20 250 {lab=vss}
N 20 250 220 250 {lab=vss}
N 220 250 870 250 {lab=vss}
N 20 420 20 370 {lab=fbs}
N 20 370 150 370 {lab=fbs}
N 150 370 250 370 {lab=fbs}
N 20 480 20 540 {lab=fb}
N 20 540 250 540 {lab=fb}
N -20 450 -60 450 {lab=pd_b}
N 20 450 27.5 450 {lab=vss}
N 27.5 450 27.5 505 {lab=vss}
