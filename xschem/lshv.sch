v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=on}
C {ipin.sym} -500 -370 0 0 {name=p2 lab=on_b}
C {opin.sym} -500 -340 0 0 {name=p3 lab=g4}
C {opin.sym} -500 -310 0 0 {name=p4 lab=g4_b}
C {iopin.sym} -500 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=vdd_bias}
C {iopin.sym} -500 -220 0 0 {name=p7 lab=vss}
T {LEVEL SHIFTER} -20 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -150 0 0 {name=M3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=l1 lab=vdd_bias}
C {lab_pin.sym} -40 -150 0 0 {name=l2 lab=g4}
C {lab_pin.sym} 0 -120 0 0 {name=l3 lab=g4_b}
C {lab_pin.sym} 0 -150 0 1 {name=l4 lab=vdd_bias}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -150 0 0 {name=M4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l5 lab=vdd_bias}
C {lab_pin.sym} 360 -150 0 0 {name=l6 lab=g4_b}
C {lab_pin.sym} 400 -120 0 0 {name=l7 lab=g4}
C {lab_pin.sym} 400 -150 0 1 {name=l8 lab=vdd_bias}
T {weak cross-coupled pair, so that
an input at 0.75 V of vdd flips it} 480 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 50 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 20 0 0 {name=l9 lab=g4_b}
C {lab_pin.sym} -40 50 0 0 {name=l10 lab=on}
C {lab_pin.sym} 0 80 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 0 50 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 50 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 20 0 0 {name=l13 lab=g4}
C {lab_pin.sym} 360 50 0 0 {name=l14 lab=on_b}
C {lab_pin.sym} 400 80 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 400 50 0 1 {name=l16 lab=vss}
T {inputs from ctrl, hv gates on the vdd domain.
They beat the pair about eightfold at 1.08 V.} 420 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 50 0 0 {name=M9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 20 0 0 {name=l37 lab=on}
C {lab_pin.sym} 760 50 0 0 {name=l38 lab=g4_b}
C {lab_pin.sym} 800 80 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 50 0 1 {name=l40 lab=vss}
T {weak tie of on while the channel is off. When vdd
collapses, ctrl's output fades and coupling pulled on to
-56 mV under the 1.8 V on g4_b. About 220 kOhm, so ctrl
still lifts on against it and the pair then lets go.} 880 20 0 0 0.2 0.2 {}
T {VDD DETECTOR} -20 250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 350 0 0 {name=M6 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l17 lab=vdd_bias}
C {lab_pin.sym} -40 350 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 0 380 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 0 350 0 1 {name=l20 lab=vdd_bias}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 450 0 0 {name=M7 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 420 0 0 {name=l21 lab=mid}
C {lab_pin.sym} -40 450 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 0 480 0 0 {name=l23 lab=low}
C {lab_pin.sym} 0 450 0 1 {name=l24 lab=vdd_bias}
T {pull-up, two long devices in series. With vdd up
they still see 0.54 to 0.66 V of gate drive and
draw 2.4 nA at ff_hot and 0.2 nA at tt.} 80 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 580 0 0 {name=M8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 550 0 0 {name=l25 lab=low}
C {lab_pin.sym} -40 580 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 0 610 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 0 580 0 1 {name=l28 lab=vss}
T {long, so that low falls at vdd = 0.69 to 0.71 V
over the corners, below the range and above
the level where ctrl stops driving} 80 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 580 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 550 0 0 {name=l29 lab=g4}
C {lab_pin.sym} 360 580 0 0 {name=l30 lab=low}
C {lab_pin.sym} 400 610 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 400 580 0 1 {name=l32 lab=vss}
T {forces g4 low while vdd is down, whatever state
the pair holds; beats M4 with the whole of vdd_bias} 480 570 0 0 0.2 0.2 {}
T {WIRE LOADS} 900 -300 0 0 0.4 0.4 {}
C {capa.sym} 1000 -150 0 0 {name=cw1 m=1 value=5f}
C {lab_pin.sym} 1000 -180 0 0 {name=l33 lab=g4}
C {lab_pin.sym} 1000 -120 0 0 {name=l34 lab=vss}
T {g4 to the divider's switches} 1060 -160 0 0 0.2 0.2 {}
C {capa.sym} 1300 -150 0 0 {name=cw2 m=1 value=3f}
C {lab_pin.sym} 1300 -180 0 0 {name=l35 lab=g4_b}
C {lab_pin.sym} 1300 -120 0 0 {name=l36 lab=vss}
T {g4_b to the t_in tie} 1360 -160 0 0 0.2 0.2 {}
