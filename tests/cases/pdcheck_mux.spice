* channel switches, one NMOS each

.subckt mux p0 p1 p2 p3 inp on0 on1 on2 on3 vdd vss
xs0 p0 on0 inp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xs1 p1 on1 inp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xs2 p2 on2 inp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xs3 p3 on3 inp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
