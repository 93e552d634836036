* signoff reads this file through the [spice] include of the configuration, after the kit's IO netlist.
* A deck cannot include it, because signoff drops every sg13g2_ cell that a deck defines and supplies
* only the standard cells, so the IO cells are reached here, out of the deck's sight.

* HBM TESTER, returned to node 0
.subckt hbm_tester pin vzap=2k
chbm charged 0 100p ic={vzap}
rhbm charged series 1.5k
lhbm series pin 7.5u
cpin pin 0 1p
.ends hbm_tester

* SUPPLY CLAMP, modelled on sg13g2_IOPadVdd
* The kit cell's 0.3 um2 gate antenna diode is left out, because its darea model stalls HBM
* transients (see the altermod in esd_zap.inc). The clamp takes the width of the kit's CDL (172
* fingers of 4.4 um), since the kit's SPICE netlist lists only 18 of them. The RC resistor is the
* cell's 26 rppd fingers of 20 um in one, with its body on vss, so sub! stays with the reference alone.
.subckt supply_clamp vdd vss
xres vdd trigger vss rppd w=1u l=520u b=0
xinv vdd vss trigger gate sg13g2_RCClampInverter
xclamp vdd gate vss vss sg13_hv_nmos w=756.8u l=0.6u ng=172
.ends supply_clamp

* CHIP RAILS, one supply clamp and the decoupling
.subckt chip_rails vdd vss
xclamp vdd vss supply_clamp
cdecouple vdd vss 100p
.ends chip_rails

* REFERENCE PAD, sg13g2_IOPadAnalog with the esd.lib diodes in place of its dantenna pair
.subckt ref_pad pad padres vdd vss
xnclamp vss vdd pad sg13g2_Clamp_N20N0D
xpclamp vss vdd pad sg13g2_Clamp_P20N0D
xdvdd vdd pad vss diodevdd_2kv
xdvss vdd pad vss diodevss_2kv
xsecond vdd vss pad padres sg13g2_SecondaryProtection
.ends ref_pad
