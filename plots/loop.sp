* lucamux buffer loop gain and phase, Middlebrook probe at fb, written out for plotting
.include ../spice/buffer.spice

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
ibias vdd ibias 8u

* POWER-DOWN DRIVES
vpd pd_src 0 0
vpdb pd_b_src 0 {vdd}
xbpd pd pd_src vdd_drv 0 sg13g2_buf_1
xbpdb pd_b pd_b_src vdd_drv 0 sg13g2_buf_1

* BIAS, one copy a buffer: 2 uA into each of four copies from one 8 uA reference
xbias1 ibias iref1 pd pd_b vdd 0 bias
xbias2 ibias iref2 pd pd_b vdd 0 bias
xbias3 ibias iref3 pd pd_b vdd 0 bias
xbias4 ibias iref4 pd pd_b vdd 0 bias

* LOW END: voltage injection (v) and current injection (i) on equal copies
vlow srclow 0 0.15
rlowv srclow inplv 10k
xlowv inplv fbslv outlv iref1 pd pd_b vdd 0 buffer
clowv outlv 0 2p
vzlv fbslv outlv dc 0 ac 1
rlowi srclow inpli 10k
xlowi inpli fbsli outli iref2 pd pd_b vdd 0 buffer
clowi outli 0 2p
vzli fbsli outli dc 0
izli 0 fbsli dc 0 ac 1

* HIGH END
vhigh srchigh 0 0.40
rhighv srchigh inphv 10k
xhighv inphv fbshv outhv iref3 pd pd_b vdd 0 buffer
chighv outhv 0 2p
vzhv fbshv outhv dc 0 ac 1
rhighi srchigh inphi 10k
xhighi inphi fbshi outhi iref4 pd pd_b vdd 0 buffer
chighi outhi 0 2p
vzhi fbshi outhi dc 0
izhi 0 fbshi dc 0 ac 1

.ac dec 40 1k 10g

.control
run
* Tv = -v(out)/v(fbs); Ti = i_out/i_in, where i(vz) flows from fbs into out.
let tvlow = -v(outlv)/v(fbslv)
let tilow = i(vzli)/(1 - i(vzli))
let tlow = (tvlow*tilow - 1)/(tvlow + tilow + 2)
let tvhigh = -v(outhv)/v(fbshv)
let tihigh = i(vzhi)/(1 - i(vzhi))
let thigh = (tvhigh*tihigh - 1)/(tvhigh + tihigh + 2)
let gain_low_db = db(tlow)
let phase_low_deg = 180/pi*cph(tlow)
let gain_high_db = db(thigh)
let phase_high_deg = 180/pi*cph(thigh)

meas ac fu_low when gain_low_db=0
meas ac phu_low find phase_low_deg at=fu_low
meas ac f180_low when phase_low_deg=-180
meas ac db180_low find gain_low_db at=f180_low
meas ac fu_high when gain_high_db=0
meas ac phu_high find phase_high_deg at=fu_high
meas ac f180_high when phase_high_deg=-180
meas ac db180_high find gain_high_db at=f180_high
let pm_low = 180 + phu_low
let pm_high = 180 + phu_high
let gm_low_db = -db180_low
let gm_high_db = -db180_high
let fu_low_mhz = fu_low/1e6
let fu_high_mhz = fu_high/1e6
print pm_low pm_high gm_low_db gm_high_db fu_low_mhz fu_high_mhz

* CURVES
set wr_singlescale
set wr_vecnames
wrdata loop.dat gain_low_db phase_low_deg gain_high_db phase_high_deg
.endc
.end
