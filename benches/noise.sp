* lucamux input-referred noise, channel 0 selected at mid-range
.include ../spice/lucamux.spice

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
ibias vdd ibias 2u

* CHANNEL SOURCES, 10 kOhm made silent so that only the path's own noise counts
vs0 s0 0 dc 0.275 ac 1
vs1 s1 0 0.275
vs2 s2 0 0.275
vs3 s3 0 0.275
rs0 s0 in0 10k noisy=0
rs1 s1 in1 10k noisy=0
rs2 s2 in2 10k noisy=0
rs3 s3 in3 10k noisy=0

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

.control
* Biopotential band
noise v(out) vs0 dec 20 0.5 150
setplot noise2
let bio_uv = inoise_total * 1e6
print bio_uv

* Output noise that the ADC's 2 pF samples; referred to the input it would grow past the loop bandwidth
noise v(out) vs0 dec 20 1 100meg
setplot noise4
let out_wide_uv = onoise_total * 1e6
print out_wide_uv

* Spot densities at the input; with 20 points a decade from 1 Hz, 10 Hz is point 20 and 1 kHz point 60
setplot noise3
let spot_10hz_nv = inoise_spectrum[20] * 1e9
let spot_1khz_nv = inoise_spectrum[60] * 1e9
let check_10hz = frequency[20]
let check_1khz = frequency[60]
print spot_10hz_nv spot_1khz_nv check_10hz check_1khz
.endc
.end
