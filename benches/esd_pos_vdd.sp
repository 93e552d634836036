* ESD zap: 2 kV HBM into in0, positive against vdd, vss and vdd_bias floating
.param vzap=2k

* TESTER INTO IN0
vpin tester in0 0

* TESTER GROUND, on vdd of both chips
vgnd vdd 0 0
vgnd_ref vdd_ref 0 0

.control
set pin = in0
.endc

.include esd_zap.inc
.end
