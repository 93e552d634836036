* test top for transient ratings: an lv and an hv NMOS on node a, and a kit inverter on node b

.subckt rated a b y vdd vss
xlv a vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xhv a vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xinv y b vdd vss sg13g2_inv_1
.ends
