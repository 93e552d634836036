.subckt mux4 p0 p1 p2 p3 inp out on0 on1 on2 on3 on_b0 on_b1 on_b2 on_b3 vdd vss
x0 p0 inp out on0 on_b0 vdd vss tsw
x1 p1 inp out on1 on_b1 vdd vss tsw
x2 p2 inp out on2 on_b2 vdd vss tsw
x3 p3 inp out on3 on_b3 vdd vss tsw
.ends
