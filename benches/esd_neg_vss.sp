* ESD zap: 2 kV HBM into in0, negative against vss, vdd floating
.param vzap=-2k

* TESTER GROUND, on vss of both chips
vgnd vss 0 0
vgnd_ref vss_ref 0 0

.include esd_zap.inc
.end
