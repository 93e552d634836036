* ESD tester check: the 2 kV HBM network into a short
xhbm pin hbm_tester vzap=2k
vshort pin 0 0

.tran 50p 600n uic

.control
save i(vshort)
run
let peak_a = vecmax(i(vshort))
meas tran t_peak when i(vshort)=peak_a
let i10 = 0.1 * peak_a
let i90 = 0.9 * peak_a
let i37 = 0.368 * peak_a
meas tran t10 when i(vshort)=i10 rise=1
meas tran t90 when i(vshort)=i90 rise=1
meas tran t37 when i(vshort)=i37 fall=1
let rise_ns = (t90 - t10) * 1e9
let decay_ns = (t37 - t_peak) * 1e9
print peak_a rise_ns decay_ns
.endc
.end
