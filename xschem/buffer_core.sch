v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -860 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -830 0 0 {name=p2 lab=fb}
C {opin.sym} -740 -800 0 0 {name=p3 lab=o1}
C {iopin.sym} -800 -770 0 0 {name=p4 lab=out}
C {iopin.sym} -800 -740 0 0 {name=p5 lab=iref}
C {ipin.sym} -800 -710 0 0 {name=p6 lab=pd}
C {ipin.sym} -800 -680 0 0 {name=p7 lab=pd_b}
C {iopin.sym} -800 -650 0 0 {name=p8 lab=vdd}
C {iopin.sym} -800 -620 0 0 {name=p9 lab=vss}
T {PMOS MIRROR} -60 -850 0 0 0.4 0.4 {}
T {reference diode, 2 uA; L = 2 um for tail and CS-source output resistance} -60 -810 0 0 0.2 0.2 {}
T {tail, 2 uA; W for 0.24 V of Vsd at ss_cold with 0.40 V in} 260 -780 0 0 0.2 0.2 {}
T {CS-stage source, three units, 6 uA for the output pole} 480 -750 0 0 0.2 0.2 {}
T {diode link, PMOS since an NMOS is off at ss_cold;
long to cut its power-down leakage} -700 -490 0 0 0.2 0.2 {}
T {INPUT PAIR} -700 -230 0 0 0.4 0.4 {}
T {32 um2 a side for 0.55 mV of offset sigma; L = 1 um keeps |Vtp| high,
so the pair keeps Vsd with 0.15 V in at ff_hot} -700 -195 0 0 0.2 0.2 {}
T {end dummies of the two common-centroid rows} 1100 -480 0 0 0.2 0.2 {}
T {LOAD MIRROR} -120 260 0 0 0.4 0.4 {}
T {54 um2 a side, 0.4 mV referred to the input at gm_n/gm_p of 0.54} -120 290 0 0 0.2 0.2 {}
T {end dummies} 1240 170 0 0 0.2 0.2 {}
T {POWER-DOWN SWITCHES} 1100 -850 0 0 0.4 0.4 {}
T {pull-ups long, since inp and fb see their off-current in active mode} 1100 -830 0 0 0.2 0.2 {}
T {pull-downs near minimum: they hold only leakage} 1100 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPR l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -460 0 0 {name=MLINK l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MPT l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MPC1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -600 0 0 {name=MPC2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -600 0 0 {name=MPC3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MA1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -200 0 0 {name=MA2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=MA3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=MA4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -200 0 0 {name=MB1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 0 {name=MB2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MB3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -200 0 0 {name=MB4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -400 0 0 {name=MDUM1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -400 0 0 {name=MDUM2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -400 0 0 {name=MDUM3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -400 0 0 {name=MDUM4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 1 {name=MN1 l=9u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN2 l=9u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 100 0 1 {name=MN3 l=9u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN4 l=9u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 100 0 0 {name=MDUMN1 l=9u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MDUMN2 l=9u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -380 0 0 {name=MUINP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -380 0 0 {name=MUFB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -600 0 0 {name=MUPG l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -380 0 0 {name=MDCS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MDO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 0 0 0 {name=MDD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -420 0 0 {name=MDPR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -400 -700 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -300 200 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -600 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 520 -600 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 660 -600 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 800 -600 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -180 -460 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -220 -460 0 0 {name=l9 lab=pd}
C {lab_pin.sym} -330 -600 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -370 -600 0 0 {name=l11 lab=pd_b}
C {lab_pin.sym} 300 -540 0 1 {name=l12 lab=pg}
C {lab_pin.sym} 100 -490 0 1 {name=l13 lab=iref}
C {lab_pin.sym} 100 -420 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 60 -420 0 0 {name=l15 lab=pd}
C {lab_pin.sym} 100 -380 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 900 -500 0 1 {name=l17 lab=out}
C {lab_pin.sym} 20 -200 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 160 -200 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 300 -200 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 440 -200 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 640 -200 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 780 -200 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1060 -200 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 560 -300 0 1 {name=l26 lab=cs}
C {lab_pin.sym} -500 -260 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 1760 -260 0 1 {name=l28 lab=fb}
C {lab_pin.sym} -300 -100 0 0 {name=l29 lab=o1}
C {lab_pin.sym} 420 -380 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 380 -380 0 0 {name=l31 lab=pd}
C {lab_pin.sym} 420 -350 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1140 -400 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1260 -400 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1380 -400 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1500 -400 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} -400 -380 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -400 -410 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} -440 -380 0 0 {name=l39 lab=pd_b}
C {lab_pin.sym} 1700 -380 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1700 -410 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1660 -380 0 0 {name=l42 lab=pd_b}
C {lab_pin.sym} 120 100 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -230 100 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -230 70 0 1 {name=l48 lab=vss}
C {lab_pin.sym} -270 100 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1320 70 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1280 100 0 0 {name=l52 lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l53 lab=vss}
C {lab_pin.sym} -120 0 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 1170 0 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1130 0 0 0 {name=l56 lab=pd}
C {lab_pin.sym} 830 40 0 1 {name=l57 lab=d2}
N -400 -700 -330 -700 {lab=vdd}
N -330 -700 20 -700 {lab=vdd}
N 20 -700 320 -700 {lab=vdd}
N 320 -700 520 -700 {lab=vdd}
N 520 -700 660 -700 {lab=vdd}
N 660 -700 800 -700 {lab=vdd}
N 800 -700 1000 -700 {lab=vdd}
N -300 200 -230 200 {lab=vss}
N -230 200 -80 200 {lab=vss}
N -80 200 120 200 {lab=vss}
N 120 200 320 200 {lab=vss}
N 320 200 740 200 {lab=vss}
N 740 200 920 200 {lab=vss}
N 920 200 1170 200 {lab=vss}
N 1170 200 1320 200 {lab=vss}
N 1320 200 1400 200 {lab=vss}
N 20 -630 20 -700 {lab=vdd}
N -20 -600 -20 -540 {lab=pg}
N 320 -630 320 -700 {lab=vdd}
N 280 -600 280 -540 {lab=pg}
N 520 -630 520 -700 {lab=vdd}
N 480 -600 480 -540 {lab=pg}
N 660 -630 660 -700 {lab=vdd}
N 620 -600 620 -540 {lab=pg}
N 800 -630 800 -700 {lab=vdd}
N 760 -600 760 -540 {lab=pg}
N -330 -630 -330 -700 {lab=vdd}
N -330 -570 -330 -540 {lab=pg}
N -330 -540 -300 -540 {lab=pg}
N -300 -540 -20 -540 {lab=pg}
N -20 -540 280 -540 {lab=pg}
N 280 -540 480 -540 {lab=pg}
N 480 -540 620 -540 {lab=pg}
N 620 -540 760 -540 {lab=pg}
N 20 -570 20 -490 {lab=iref}
N -180 -490 20 -490 {lab=iref}
N 20 -490 100 -490 {lab=iref}
N -180 -430 -300 -430 {lab=pg}
N -300 -430 -300 -540 {lab=pg}
N 100 -450 100 -490 {lab=iref}
N 100 -390 100 -380 {lab=vss}
N 520 -570 520 -500 {lab=out}
N 660 -570 660 -500 {lab=out}
N 800 -570 800 -500 {lab=out}
N 520 -500 660 -500 {lab=out}
N 660 -500 800 -500 {lab=out}
N 800 -500 900 -500 {lab=out}
N 320 -570 320 -410 {lab=cs}
N 320 -410 320 -300 {lab=cs}
N 20 -300 160 -300 {lab=cs}
N 160 -300 300 -300 {lab=cs}
N 300 -300 320 -300 {lab=cs}
N 320 -300 440 -300 {lab=cs}
N 440 -300 640 -300 {lab=cs}
N 640 -300 780 -300 {lab=cs}
N 780 -300 920 -300 {lab=cs}
N 920 -300 1060 -300 {lab=cs}
N 1060 -300 1100 -300 {lab=cs}
N 1100 -300 1140 -300 {lab=cs}
N 1140 -300 1180 -300 {lab=cs}
N 1180 -300 1220 -300 {lab=cs}
N 1220 -300 1260 -300 {lab=cs}
N 1260 -300 1300 -300 {lab=cs}
N 1300 -300 1340 -300 {lab=cs}
N 1340 -300 1380 -300 {lab=cs}
N 1380 -300 1420 -300 {lab=cs}
N 1420 -300 1460 -300 {lab=cs}
N 1460 -300 1500 -300 {lab=cs}
N 1500 -300 1540 -300 {lab=cs}
N 1540 -300 1560 -300 {lab=cs}
N 20 -230 20 -300 {lab=cs}
N 160 -230 160 -300 {lab=cs}
N 300 -230 300 -300 {lab=cs}
N 440 -230 440 -300 {lab=cs}
N 640 -230 640 -300 {lab=cs}
N 780 -230 780 -300 {lab=cs}
N 920 -230 920 -300 {lab=cs}
N 1060 -230 1060 -300 {lab=cs}
N -20 -200 -20 -260 {lab=inp}
N 20 -170 20 -100 {lab=o1}
N 120 -200 120 -260 {lab=inp}
N 160 -170 160 -100 {lab=o1}
N 260 -200 260 -260 {lab=inp}
N 300 -170 300 -100 {lab=o1}
N 400 -200 400 -260 {lab=inp}
N 440 -170 440 -100 {lab=o1}
N 600 -200 600 -260 {lab=fb}
N 640 -170 640 -100 {lab=d2}
N 740 -200 740 -260 {lab=fb}
N 780 -170 780 -100 {lab=d2}
N 880 -200 880 -260 {lab=fb}
N 920 -170 920 -100 {lab=d2}
N 1020 -200 1020 -260 {lab=fb}
N 1060 -170 1060 -100 {lab=d2}
N -500 -260 -400 -260 {lab=inp}
N -400 -260 -20 -260 {lab=inp}
N -20 -260 120 -260 {lab=inp}
N 120 -260 260 -260 {lab=inp}
N 260 -260 400 -260 {lab=inp}
N 600 -260 740 -260 {lab=fb}
N 740 -260 880 -260 {lab=fb}
N 880 -260 1020 -260 {lab=fb}
N 1020 -260 1700 -260 {lab=fb}
N 1700 -260 1760 -260 {lab=fb}
N -300 -100 -80 -100 {lab=o1}
N -80 -100 20 -100 {lab=o1}
N 20 -100 120 -100 {lab=o1}
N 120 -100 160 -100 {lab=o1}
N 160 -100 300 -100 {lab=o1}
N 300 -100 320 -100 {lab=o1}
N 320 -100 440 -100 {lab=o1}
N 640 -100 740 -100 {lab=d2}
N 740 -100 780 -100 {lab=d2}
N 780 -100 830 -100 {lab=d2}
N 830 -100 920 -100 {lab=d2}
N 920 -100 1060 -100 {lab=d2}
N 1060 -100 1170 -100 {lab=d2}
N 420 -410 320 -410 {lab=cs}
N 1140 -370 1140 -300 {lab=cs}
N 1140 -430 1180 -430 {lab=cs}
N 1180 -430 1180 -300 {lab=cs}
N 1100 -400 1100 -300 {lab=cs}
N 1260 -370 1260 -300 {lab=cs}
N 1260 -430 1300 -430 {lab=cs}
N 1300 -430 1300 -300 {lab=cs}
N 1220 -400 1220 -300 {lab=cs}
N 1380 -370 1380 -300 {lab=cs}
N 1380 -430 1420 -430 {lab=cs}
N 1420 -430 1420 -300 {lab=cs}
N 1340 -400 1340 -300 {lab=cs}
N 1500 -370 1500 -300 {lab=cs}
N 1500 -430 1540 -430 {lab=cs}
N 1540 -430 1540 -300 {lab=cs}
N 1460 -400 1460 -300 {lab=cs}
N -400 -350 -400 -260 {lab=inp}
N 1700 -350 1700 -260 {lab=fb}
N 120 70 120 -100 {lab=o1}
N 320 70 320 -100 {lab=o1}
N 740 70 740 -100 {lab=d2}
N 920 70 920 -100 {lab=d2}
N 740 130 740 200 {lab=vss}
N 920 130 920 200 {lab=vss}
N 120 130 120 200 {lab=vss}
N 320 130 320 200 {lab=vss}
N 160 100 220 100 {lab=d2}
N 220 100 280 100 {lab=d2}
N 780 100 830 100 {lab=d2}
N 830 100 880 100 {lab=d2}
N 830 -100 830 40 {lab=d2}
N 830 40 830 100 {lab=d2}
N 220 100 220 40 {lab=d2}
N 220 40 830 40 {lab=d2}
N -230 130 -230 200 {lab=vss}
N 1320 130 1320 200 {lab=vss}
N -80 -30 -80 -100 {lab=o1}
N -80 30 -80 200 {lab=vss}
N 1170 -30 1170 -100 {lab=d2}
N 1170 30 1170 200 {lab=vss}
