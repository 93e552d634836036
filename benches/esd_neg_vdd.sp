* ESD zap: 2 kV HBM into in0, negative against vdd, vss floating
.param vzap=-2k

* TESTER GROUND, on vdd of both chips
vgnd vdd 0 0
vgnd_ref vdd_ref 0 0

.include esd_zap.inc
.end
