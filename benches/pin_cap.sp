* lucamux pin capacitance of in0 at mid-range, selected, unselected and powered down
.include ../spice/lucamux.spice

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
ibias vdd ibias 2u

* CHANNEL SOURCES
vs0 s0 0 dc 0.275 ac 1
vs1 s1 0 0.275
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

.control
* The pin admittance is taken at 10 kHz, well below the loop bandwidth, so a selected pin sees the
* buffer input bootstrapped as it is in the biopotential band.
op
set supply = $&v(vdd)
ac lin 1 10k 10k
let c_selected_ff = 1e15 * imag((v(s0) - v(in0)) / 10k / v(in0)) / (2 * pi * real(frequency))
print c_selected_ff

alter vsel0 dc = $supply
ac lin 1 10k 10k
let c_unselected_ff = 1e15 * imag((v(s0) - v(in0)) / 10k / v(in0)) / (2 * pi * real(frequency))
print c_unselected_ff

alter ven dc = 0
alter ibias dc = 0
ac lin 1 10k 10k
let c_powerdown_ff = 1e15 * imag((v(s0) - v(in0)) / 10k / v(in0)) / (2 * pi * real(frequency))
print c_powerdown_ff

.endc
.end
