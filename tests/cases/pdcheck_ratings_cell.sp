* ratings test: the inverter input peaks at 1.4 V at 1 us, above the inverter's own supply
.include pdcheck_ratings_top.spice

vvdd vdd 0 {vdd}
va a 0 0
vb b 0 pwl(0 0 1u 1.4 2u 0)
xdut a b y vdd 0 rated

.tran 10n 2u
.end
