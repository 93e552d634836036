* ESD zap: 2 kV HBM into ebias, positive against vss, vdd_bias and vdd floating
.param vzap=2k

* TESTER INTO EBIAS
vpin tester ebias 0

* TESTER GROUND, on vss of both chips
vgnd vss 0 0
vgnd_ref vss_ref 0 0

.control
set pin = ebias
.endc

.include esd_zap.inc
.end
