v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=fb}
C {opin.sym} -540 -340 0 0 {name=p3 lab=o1}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=out}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=iref}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=pd}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=pd_b}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=vss}
T {PMOS MIRROR} -300 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=MPR l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -400 0 0 {name=l1 lab=pg}
C {lab_pin.sym} -280 -430 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -280 -370 0 1 {name=l3 lab=iref}
C {lab_pin.sym} -280 -400 0 1 {name=l4 lab=vdd}
T {reference diode, 2 uA; L = 2 um for tail and CS-source output resistance} -300 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -250 0 0 {name=MLINK l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -250 0 0 {name=l5 lab=pd}
C {lab_pin.sym} -280 -280 0 1 {name=l6 lab=iref}
C {lab_pin.sym} -280 -220 0 1 {name=l7 lab=pg}
C {lab_pin.sym} -280 -250 0 1 {name=l8 lab=vdd}
T {diode link, PMOS since an NMOS is off at ss_cold; long to cut its power-down leakage} -300 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MPT l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -400 0 0 {name=l9 lab=pg}
C {lab_pin.sym} 120 -430 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 120 -370 0 1 {name=l11 lab=cs}
C {lab_pin.sym} 120 -400 0 1 {name=l12 lab=vdd}
T {tail, 2 uA; W for 0.24 V of Vsd at ss_cold with 0.40 V in} 100 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MPC1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 520 -430 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 520 -370 0 1 {name=l15 lab=out}
C {lab_pin.sym} 520 -400 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MPC2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -400 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 720 -430 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 720 -370 0 1 {name=l19 lab=out}
C {lab_pin.sym} 720 -400 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MPC3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 920 -430 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 920 -370 0 1 {name=l23 lab=out}
C {lab_pin.sym} 920 -400 0 1 {name=l24 lab=vdd}
T {CS-stage source, three units, 6 uA for the output pole} 500 -470 0 0 0.2 0.2 {}
T {INPUT PAIR} -300 -130 0 0 0.4 0.4 {}
T {20 um2 a side for 0.7 mV of offset sigma; L = 1 um keeps |Vtp| high, so the pair keeps Vsd at 0.15 V in and ff_hot} -300 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=MA1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l25 lab=inp}
C {lab_pin.sym} -280 -30 0 1 {name=l26 lab=cs}
C {lab_pin.sym} -280 30 0 1 {name=l27 lab=o1}
C {lab_pin.sym} -280 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=MA2 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=l29 lab=inp}
C {lab_pin.sym} -80 -30 0 1 {name=l30 lab=cs}
C {lab_pin.sym} -80 30 0 1 {name=l31 lab=o1}
C {lab_pin.sym} -80 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MA3 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 120 -30 0 1 {name=l34 lab=cs}
C {lab_pin.sym} 120 30 0 1 {name=l35 lab=o1}
C {lab_pin.sym} 120 0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MA4 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 320 -30 0 1 {name=l38 lab=cs}
C {lab_pin.sym} 320 30 0 1 {name=l39 lab=o1}
C {lab_pin.sym} 320 0 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MB1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l41 lab=fb}
C {lab_pin.sym} 520 -30 0 1 {name=l42 lab=cs}
C {lab_pin.sym} 520 30 0 1 {name=l43 lab=d2}
C {lab_pin.sym} 520 0 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MB2 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l45 lab=fb}
C {lab_pin.sym} 720 -30 0 1 {name=l46 lab=cs}
C {lab_pin.sym} 720 30 0 1 {name=l47 lab=d2}
C {lab_pin.sym} 720 0 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MB3 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l49 lab=fb}
C {lab_pin.sym} 920 -30 0 1 {name=l50 lab=cs}
C {lab_pin.sym} 920 30 0 1 {name=l51 lab=d2}
C {lab_pin.sym} 920 0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MB4 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l53 lab=fb}
C {lab_pin.sym} 1120 -30 0 1 {name=l54 lab=cs}
C {lab_pin.sym} 1120 30 0 1 {name=l55 lab=d2}
C {lab_pin.sym} 1120 0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MDUM1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l57 lab=cs}
C {lab_pin.sym} 1320 -30 0 1 {name=l58 lab=cs}
C {lab_pin.sym} 1320 30 0 1 {name=l59 lab=cs}
C {lab_pin.sym} 1320 0 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MDUM2 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l61 lab=cs}
C {lab_pin.sym} 1520 -30 0 1 {name=l62 lab=cs}
C {lab_pin.sym} 1520 30 0 1 {name=l63 lab=cs}
C {lab_pin.sym} 1520 0 0 1 {name=l64 lab=vdd}
T {end dummies of the common-centroid row} 1300 -60 0 0 0.2 0.2 {}
T {LOAD MIRROR} -300 170 0 0 0.4 0.4 {}
T {40 um2 a side at low overdrive: gm_n/gm_p near 0.75 and a drain near the CS gate, so little systematic offset} -300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=MN1 l=5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 300 0 0 {name=l65 lab=d2}
C {lab_pin.sym} -280 270 0 1 {name=l66 lab=d2}
C {lab_pin.sym} -280 330 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -280 300 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=MN2 l=5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 300 0 0 {name=l69 lab=d2}
C {lab_pin.sym} -80 270 0 1 {name=l70 lab=d2}
C {lab_pin.sym} -80 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} -80 300 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MN3 l=5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l73 lab=d2}
C {lab_pin.sym} 120 270 0 1 {name=l74 lab=o1}
C {lab_pin.sym} 120 330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 120 300 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN4 l=5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l77 lab=d2}
C {lab_pin.sym} 320 270 0 1 {name=l78 lab=o1}
C {lab_pin.sym} 320 330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l80 lab=vss}
T {POWER-DOWN SWITCHES} 500 170 0 0 0.4 0.4 {}
T {pull-ups long, since inp and fb see their off-current in active mode} 500 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MUINP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l81 lab=pd_b}
C {lab_pin.sym} 520 270 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 520 330 0 1 {name=l83 lab=inp}
C {lab_pin.sym} 520 300 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MUFB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l85 lab=pd_b}
C {lab_pin.sym} 720 270 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 720 330 0 1 {name=l87 lab=fb}
C {lab_pin.sym} 720 300 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MUPG l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l89 lab=pd_b}
C {lab_pin.sym} 920 270 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 920 330 0 1 {name=l91 lab=pg}
C {lab_pin.sym} 920 300 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MDCS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 500 0 0 {name=l93 lab=pd}
C {lab_pin.sym} 520 470 0 1 {name=l94 lab=cs}
C {lab_pin.sym} 520 530 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 520 500 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=MDO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 500 0 0 {name=l97 lab=pd}
C {lab_pin.sym} 720 470 0 1 {name=l98 lab=o1}
C {lab_pin.sym} 720 530 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 720 500 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MDD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l101 lab=pd}
C {lab_pin.sym} 920 470 0 1 {name=l102 lab=d2}
C {lab_pin.sym} 920 530 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=MDPR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 500 0 0 {name=l105 lab=pd}
C {lab_pin.sym} 1120 470 0 1 {name=l106 lab=iref}
C {lab_pin.sym} 1120 530 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1120 500 0 1 {name=l108 lab=vss}
T {pull-downs near minimum: they hold only leakage} 500 580 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 500 0 0 0.4 0.4 {}
C {capa.sym} -300 600 0 0 {name=cw1 value=10f}
C {lab_pin.sym} -300 570 0 0 {name=l109 lab=cs}
C {lab_pin.sym} -300 630 0 0 {name=l110 lab=vss}
C {capa.sym} -200 600 0 0 {name=cw2 value=8f}
C {lab_pin.sym} -200 570 0 0 {name=l111 lab=o1}
C {lab_pin.sym} -200 630 0 0 {name=l112 lab=vss}
C {capa.sym} -100 600 0 0 {name=cw3 value=8f}
C {lab_pin.sym} -100 570 0 0 {name=l113 lab=d2}
C {lab_pin.sym} -100 630 0 0 {name=l114 lab=vss}
C {capa.sym} 0 600 0 0 {name=cw4 value=10f}
C {lab_pin.sym} 0 570 0 0 {name=l115 lab=pg}
C {lab_pin.sym} 0 630 0 0 {name=l116 lab=vss}
C {capa.sym} 100 600 0 0 {name=cw5 value=6f}
C {lab_pin.sym} 100 570 0 0 {name=l117 lab=inp}
C {lab_pin.sym} 100 630 0 0 {name=l118 lab=vss}
C {capa.sym} 200 600 0 0 {name=cw6 value=6f}
C {lab_pin.sym} 200 570 0 0 {name=l119 lab=fb}
C {lab_pin.sym} 200 630 0 0 {name=l120 lab=vss}
