v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=line}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=t_in}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=g4}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=g4_b}
C {iopin.sym} -500 -280 0 0 {name=p5 lab=vss}
T {UPPER ARM} -20 -250 0 0 0.4 0.4 {}
T {Nine equal rppd units, 126 kOhm each (113 kOhm at the fast resistor corner),
so the string is 1.02 MOhm at least and the line draws under 2 uA at 1.98 V.
The two lower units belong in the middle of the row, between upper units
(common centroid). The block is not drawn.
0.5 um x 245 um: 122 um2, 0.14% mismatch sigma a unit, 0.09% on the ratio.} -20 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=245e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=line}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=u1}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=R2 w=0.5e-6 l=245e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -30 0 0 {name=l3 lab=u1}
C {lab_pin.sym} 250 30 0 0 {name=l4 lab=u2}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R3 w=0.5e-6 l=245e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l5 lab=u2}
C {lab_pin.sym} 500 30 0 0 {name=l6 lab=u3}
C {sg13g2_pr/rppd.sym} 750 0 0 0 {name=R4 w=0.5e-6 l=245e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -30 0 0 {name=l7 lab=u3}
C {lab_pin.sym} 750 30 0 0 {name=l8 lab=u4}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R5 w=0.5e-6 l=245e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l9 lab=u4}
C {lab_pin.sym} 1000 30 0 0 {name=l10 lab=u5}
C {sg13g2_pr/rppd.sym} 1250 0 0 0 {name=R6 w=0.5e-6 l=245e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -30 0 0 {name=l11 lab=u5}
C {lab_pin.sym} 1250 30 0 0 {name=l12 lab=u6}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R7 w=0.5e-6 l=245e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l13 lab=u6}
C {lab_pin.sym} 1500 30 0 0 {name=l14 lab=tap}
C {sg13g2_pr/rppd.sym} 1900 0 0 0 {name=R8 w=0.5e-6 l=245e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l15 lab=tap}
C {lab_pin.sym} 1900 30 0 0 {name=l16 lab=l1}
C {sg13g2_pr/rppd.sym} 2150 0 0 0 {name=R9 w=0.5e-6 l=245e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2150 -30 0 0 {name=l17 lab=l1}
C {lab_pin.sym} 2150 30 0 0 {name=l18 lab=foot}
T {LOWER ARM} 1880 -250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2130 250 0 0 {name=M1 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2150 220 0 0 {name=l19 lab=foot}
C {lab_pin.sym} 2110 250 0 0 {name=l20 lab=g4}
C {lab_pin.sym} 2150 280 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2150 250 0 1 {name=l22 lab=vss}
T {foot switch, 5 kOhm on. It sits in the lower arm, so its width
sets the ratio to 2/9 with the 10 kOhm source and the pad's
2 kOhm in the upper arm (7/2 of their sum). Off, it leaves the
string without current and tap follows the line.} 1880 350 0 0 0.2 0.2 {}
T {SWITCHES} 2700 -250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -50 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 -80 0 0 {name=l23 lab=tap}
C {lab_pin.sym} 2760 -50 0 0 {name=l24 lab=g4}
C {lab_pin.sym} 2800 -20 0 0 {name=l25 lab=t_in}
C {lab_pin.sym} 2800 -50 0 1 {name=l26 lab=vss}
T {tap_sw, carries no DC current. Passes 0.15 to 0.44 V
with 1.18 V of drive at least. Off, it stands the whole
line between tap and t_in, so it is an hv device.} 2880 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 150 0 0 {name=M3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 120 0 0 {name=l27 lab=t_in}
C {lab_pin.sym} 2760 150 0 0 {name=l28 lab=g4_b}
C {lab_pin.sym} 2800 180 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2800 150 0 1 {name=l30 lab=vss}
T {ties t_in to vss while the channel is off, also with vdd
down. Its gate is in the vdd_bias domain, because an lv gate
from ctrl is dead then and t_in drifted up to 0.1 V.} 2880 120 0 0 0.2 0.2 {}
T {WIRE LOADS} 2700 350 0 0 0.4 0.4 {}
C {capa.sym} 2800 480 0 0 {name=cw1 m=1 value=5f}
C {lab_pin.sym} 2800 450 0 0 {name=l31 lab=tap}
C {lab_pin.sym} 2800 510 0 0 {name=l32 lab=vss}
T {tap to tap_sw} 2860 470 0 0 0.2 0.2 {}
C {capa.sym} 3100 480 0 0 {name=cw2 m=1 value=5f}
C {lab_pin.sym} 3100 450 0 0 {name=l33 lab=t_in}
C {lab_pin.sym} 3100 510 0 0 {name=l34 lab=vss}
T {t_in to the T-switch} 3160 470 0 0 0.2 0.2 {}
C {capa.sym} 3400 480 0 0 {name=cw3 m=1 value=10f}
C {lab_pin.sym} 3400 450 0 0 {name=l35 lab=line}
C {lab_pin.sym} 3400 510 0 0 {name=l36 lab=vss}
T {line from the pad cell} 3460 470 0 0 0.2 0.2 {}
