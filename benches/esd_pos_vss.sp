* ESD zap: 2 kV HBM into in0, positive against vss, vdd and vdd_bias floating
.param vzap=2k

* TESTER INTO IN0
vpin tester in0 0

* TESTER GROUND, on vss of both chips
vgnd vss 0 0
vgnd_ref vss_ref 0 0

.control
set pin = in0
.endc

.include esd_zap.inc
.end
