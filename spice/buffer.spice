* lucamux buffer: core and output stage
.subckt buffer inp fbs out iref pd pd_b vdd vss
xcore inp fb o1 out iref pd pd_b vdd vss buffer_core
xout o1 out fbs fb pd pd_b vdd vss buffer_out
.ends buffer
