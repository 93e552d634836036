** amplifier leaf with full power-down switching, its second input device written as m=2 of half the width

.subckt amp inp out ibias pd pd_b vdd vss
* input pair
xm1 o1 inp cs vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
xm2 o1n fb cs vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2
* load mirror
xm3 o1n o1n vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xm4 o1 o1n vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
* pmos mirror
xm5a cs pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
xm5b cs pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
xm6 pref pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
xm10 out pbias vdd vdd sg13_lv_pmos
+ w=1u l=1u ng=1 m=1
* nmos bias mirror
xm7 nbias nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xm8 pref nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
* output stage
xm9 out o1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
cc o1 out 200f
* power-down switches
xsw1 inp pd_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xsw2 fb pd_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xsw3 out pd_b fb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xsw4 cs pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xsw5 o1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xsw6 o1n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xsw7 pbias pd_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xsw8 pbias pd pref vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
xsw9 pref pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xsw10 nbias pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xsw11 ibias pd_b nbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xsw12 out pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
