* ratings test: node a peaks at 1.5 V at 1 us, so the lv NMOS sees 1.5 V
.include pdcheck_ratings_top.spice

vvdd vdd 0 {vdd}
va a 0 pwl(0 0 1u 1.5 2u 0)
vb b 0 0
xdut a b y vdd 0 rated
.save v(a)

.tran 10n 2u
.meas tran a_max max v(a)
.end
