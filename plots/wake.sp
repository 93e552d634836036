* lucamux wake-up from power-down, inputs at 0.15 V and at 0.40 V, written out for plotting
.include ../spice/lucamux.spice

* SUPPLY AND REFERENCE, stopped in power-down
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
ibias vdd ibias pwl(0 0 1u 0 1.001u 2u 8u 2u 8.001u 0 10u 0 10.001u 2u)

* CHANNEL SOURCES
vs0 s0 0 0.15
vs1 s1 0 0.275
vs2 s2 0 0.275
vs3 s3 0 0.40
rs0 s0 in0 10k
rs1 s1 in1 10k
rs2 s2 in2 10k
rs3 s3 in3 10k

* DIGITAL PINS: wake on in0 at 1 us, sleep at 8 us, wake on in3 at 10 us
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd} 8u {vdd} 8.001u 0 10u 0 10.001u {vdd})
vsel0 sel0_src 0 pwl(0 0 9u 0 9.001u {vdd})
vsel1 sel1_src 0 pwl(0 0 9u 0 9.001u {vdd})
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

.tran 2n 17u

.control
run
* Band: 0.1% of the final output.
meas tran vfinal_low find v(out) at=7.98u
meas tran vfinal_high find v(out) at=16.98u
let err_low = abs(v(out) - vfinal_low) / vfinal_low
let err_high = abs(v(out) - vfinal_high) / vfinal_high
meas tran tin_low when err_low=1m cross=last from=1u to=7.98u
meas tran tin_high when err_high=1m cross=last from=10u to=16.98u
let t_wake_low_us = (tin_low - 1u) * 1e6
let t_wake_high_us = (tin_high - 10u) * 1e6
let t_wake_us = max(t_wake_low_us, t_wake_high_us)
let final_low_v = vfinal_low
let final_high_v = vfinal_high
print t_wake_low_us t_wake_high_us t_wake_us final_low_v final_high_v

* WAVEFORMS
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(out) v(en)
.endc
.end
