* ESD zap: 2 kV HBM into ebias, negative against vdd_bias, vss and vdd floating
.param vzap=-2k

* TESTER INTO EBIAS
vpin tester ebias 0

* TESTER GROUND, on vdd_bias and on the reference's vdd
vgnd vdd_bias 0 0
vgnd_ref vdd_ref 0 0

.control
set pin = ebias
.endc

.include esd_zap.inc
.end
