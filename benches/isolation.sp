* lucamux off-isolation: channel 1 unselected with a signal, channel 0 selected at mid-range
.include ../spice/lucamux.spice

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
ibias vdd ibias 2u

* CHANNEL SOURCES
vs0 s0 0 0.275
vs1 s1 0 dc 0.275 ac 1
vs2 s2 0 0.275
vs3 s3 0 0.275
rs0 s0 in0 10k
rs1 s1 in1 10k
rs2 s2 in2 10k
rs3 s3 in3 10k

* DIGITAL PINS
ven en_src 0 {vdd}
vsel0 sel0_src 0 0
vsel1 sel1_src 0 0
xben en en_src vdd_drv 0 sg13g2_buf_1
xbs0 sel0 sel0_src vdd_drv 0 sg13g2_buf_1
xbs1 sel1 sel1_src vdd_drv 0 sg13g2_buf_1

* ELECTRODE-BIAS LINE near the middle of its supply, sel2 low
vvdd_bias vdd_bias 0 {vdd_bias}
vline line 0 0.9
rline line ebias 10k
xbs2 sel2 0 vdd_drv 0 sg13g2_buf_1

xdut in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias 0 lucamux
cadc out 0 2p

.ac dec 20 1 100meg

.control
run
* Isolation is the loss from the unselected source to out
meas ac gain_50hz find vm(out) at=50
meas ac gain_1khz find vm(out) at=1k
meas ac gain_100khz find vm(out) at=100k
meas ac gain_1mhz find vm(out) at=1meg
let isolation_50hz_db = -20 * log10(gain_50hz)
let isolation_1khz_db = -20 * log10(gain_1khz)
let isolation_100khz_db = -20 * log10(gain_100khz)
let isolation_1mhz_db = -20 * log10(gain_1mhz)
print isolation_50hz_db isolation_1khz_db isolation_100khz_db isolation_1mhz_db
.endc
.end
