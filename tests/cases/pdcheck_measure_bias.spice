** hand-made top for the measurement tests with the bias-channel pins: a PMOS pair, and an NMOS mirror

.subckt lucamux in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias vss
xma da ga cs vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
xmb db gb cs vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
xna nb nb vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xnb vss nb nx vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
