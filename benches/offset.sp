* lucamux buffer offset: buffer and bias in unity gain at mid-range
.include ../spice/buffer.spice
.include ../build/xschem/buffer_out.spice
.include ../build/xschem/bias.spice

.param vin=0.275

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
ibias vdd ibias 2u

* POWER-DOWN DRIVES, kit buffers
vpd pd_src 0 0
vpdb pd_b_src 0 {vdd}
xbpd pd pd_src vdd_drv 0 sg13g2_buf_1
xbpdb pd_b pd_b_src vdd_drv 0 sg13g2_buf_1

* BUFFER IN UNITY GAIN, ADC load
vin src 0 {vin}
rsrc src inp 10k
xbias ibias iref pd pd_b vdd 0 bias
xbuf inp out out iref pd pd_b vdd 0 buffer
cadc out 0 2p

.tran 10n 3u
.meas tran vos_mv find par('(v(out)-v(src))*1e3') at=2.9u
.end
