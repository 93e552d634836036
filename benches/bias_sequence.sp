* lucamux power sequence: vdd_bias and the electrode-bias line up first, then vdd ramped up and down again
.include ../spice/lucamux.spice

* Three copies see the same supplies: en low (a), en high with channel 0 (b), en high with the bias channel (c).
* ctrl never selects the channel in a and b, so they are judged while vdd is below 1.08 V. In c it does, and
* the channel follows it once the vdd detector releases, so c is judged while vdd is below 0.5 V, the lv
* threshold, where ctrl's cells hold no level.
.param tbias=10u tjudge=12u trise=20u tramp=10u thold=40u tfall=50u tstop=60u
.param vrange=1.08 vdead=0.5
.param t_a1='trise + tramp * min(vrange / vdd, 1)' t_a2='thold + tramp * (1 - min(vrange / vdd, 1))'
.param t_c1='trise + tramp * vdead / vdd' t_c2='thold + tramp * (1 - vdead / vdd)'

* SUPPLIES: vdd_bias and the line at their maximum by 10 us, vdd up from 20 us to 30 us and down from 40 us
vvdd_bias vdd_bias 0 pwl(0 0 {tbias} {vdd_bias})
vvdd vdd 0 pwl(0 0 {trise} 0 {trise + tramp} {vdd} {thold} {vdd} {tfall} 0)
vline line 0 pwl(0 0 {tbias} {vdd_bias})

* CHANNEL SOURCES, mid-range
vs0 s0 0 0.275

* DIGITAL PINS, kit buffers on vdd itself, so they fall with it
ben_high en_high 0 v = v(vdd)
xbuf_en_a en_a 0 vdd 0 sg13g2_buf_1
xbuf_en_b en_b en_high vdd 0 sg13g2_buf_1
xbuf_en_c en_c en_high vdd 0 sg13g2_buf_1
xbuf_sel2_a sel2_a 0 vdd 0 sg13g2_buf_1
xbuf_sel2_b sel2_b 0 vdd 0 sg13g2_buf_1
xbuf_sel2_c sel2_c en_high vdd 0 sg13g2_buf_1
xbuf_low low 0 vdd 0 sg13g2_buf_1

* THREE DEVICES, each with its own line resistor and bench reference
rline_a line sense_a 10k
rline_b line sense_b 10k
rline_c line sense_c 10k
vsense_a sense_a ebias_a 0
vsense_b sense_b ebias_b 0
vsense_c sense_c ebias_c 0
rs_a s0 in_a 10k
rs_b s0 in_b 10k
rs_c s0 in_c 10k
* BENCH REFERENCES, a PMOS mirror on vdd as a chip's reference would be, so that each ibias pin falls with
* vdd instead of floating where an ideal source left it
iref ref_gate 0 2u
xref_diode ref_gate ref_gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xref_a ibias_a ref_gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xref_b ibias_b ref_gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xref_c ibias_c ref_gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xdut_a in_a in_a in_a in_a ebias_a out_a ibias_a en_a sel2_a low low vdd vdd_bias 0 lucamux
xdut_b in_b in_b in_b in_b ebias_b out_b ibias_b en_b sel2_b low low vdd vdd_bias 0 lucamux
xdut_c in_c in_c in_c in_c ebias_c out_c ibias_c en_c sel2_c low low vdd vdd_bias 0 lucamux
cadc_a out_a 0 2p
cadc_b out_b 0 2p
cadc_c out_c 0 2p

.tran 10n {tstop}

* JUDGED WINDOWS, from 2 us after the line's own ramp: a and b below 1.08 V of vdd, c below 0.5 V
.meas tran g4_a1 max v(xdut_a.g4) from={tjudge} to={t_a1}
.meas tran g4_a2 max v(xdut_a.g4) from={t_a2} to={tstop}
.meas tran g4_b1 max v(xdut_b.g4) from={tjudge} to={t_a1}
.meas tran g4_b2 max v(xdut_b.g4) from={t_a2} to={tstop}
.meas tran g4_c1 max v(xdut_c.g4) from={tjudge} to={t_c1}
.meas tran g4_c2 max v(xdut_c.g4) from={t_c2} to={tstop}
.meas tran g4_max_mv param='1e3 * max(max(max(g4_a1, g4_a2), max(g4_b1, g4_b2)), max(g4_c1, g4_c2))'

.meas tran t_in_a1 max v(xdut_a.t_in) from={tjudge} to={t_a1}
.meas tran t_in_a2 max v(xdut_a.t_in) from={t_a2} to={tstop}
.meas tran t_in_b1 max v(xdut_b.t_in) from={tjudge} to={t_a1}
.meas tran t_in_b2 max v(xdut_b.t_in) from={t_a2} to={tstop}
.meas tran t_in_c1 max v(xdut_c.t_in) from={tjudge} to={t_c1}
.meas tran t_in_c2 max v(xdut_c.t_in) from={t_c2} to={tstop}
.meas tran t_in_max_mv param='1e3 * max(max(max(t_in_a1, t_in_a2), max(t_in_b1, t_in_b2)), max(t_in_c1, t_in_c2))'

.meas tran line_a1 max par('abs(i(vsense_a))') from={tjudge} to={t_a1}
.meas tran line_a2 max par('abs(i(vsense_a))') from={t_a2} to={tstop}
.meas tran line_b1 max par('abs(i(vsense_b))') from={tjudge} to={t_a1}
.meas tran line_b2 max par('abs(i(vsense_b))') from={t_a2} to={tstop}
.meas tran line_c1 max par('abs(i(vsense_c))') from={tjudge} to={t_c1}
.meas tran line_c2 max par('abs(i(vsense_c))') from={t_c2} to={tstop}
.meas tran i_line_max_na param='1e9 * max(max(max(line_a1, line_a2), max(line_b1, line_b2)), max(line_c1, line_c2))'

* RELEASE OF THE SELECTED COPY, vdd where g4 passes half of vdd_bias
.meas tran vdd_on_v find v(vdd) when v(xdut_c.g4)={vdd_bias / 2} rise=1 from={tjudge}
.meas tran vdd_off_v find v(vdd) when v(xdut_c.g4)={vdd_bias / 2} fall=1 from={thold}
.meas tran g4_held_v find v(xdut_c.g4) at=25u
.end
