* ratings test: a DC sweep of node a to 1.5 V, so the lv NMOS sees 1.5 V at the last point
.include pdcheck_ratings_top.spice

vvdd vdd 0 {vdd}
va a 0 0
vb b 0 0
xdut a b y vdd 0 rated

.dc va 0 1.5 0.5
.end
