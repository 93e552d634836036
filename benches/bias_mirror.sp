* lucamux bias mirror: iref against 1.25 x ibias into the buffer's PMOS reference diode
.include ../build/xschem/bias.spice

.param ibias_in=2u
.param mirror_ratio=1.25

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
ibias vdd ibias {ibias_in}

* POWER-DOWN DRIVES, kit buffers
vpd pd_src 0 0
vpdb pd_b_src 0 {vdd}
xbpd pd pd_src vdd_drv 0 sg13g2_buf_1
xbpdb pd_b pd_b_src vdd_drv 0 sg13g2_buf_1

* LOAD
* A kit PMOS diode of the size of the buffer's reference unit holds iref where the buffer would,
* and the zero-volt source reads the current that the mirror sinks through it.
vsense vdd ref_source 0
xref iref iref ref_source vdd sg13_lv_pmos w=8u l=2u ng=1
xdut ibias iref pd pd_b vdd 0 bias

.tran 10n 2u
.meas tran i_ref avg i(vsense) from=1.5u to=2u
.meas tran v_iref avg v(iref) from=1.5u to=2u
.meas tran v_nb avg v(xdut.nb) from=1.5u to=2u
.meas tran v_ibias avg v(ibias) from=1.5u to=2u
.meas tran ratio_err_pct param='(i_ref/(mirror_ratio*ibias_in) - 1)*100'
.end
