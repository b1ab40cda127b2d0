* Behavioural stand-in for outbuf.
.subckt outbuf vdd vss in out
bout out vss v = v(vdd)*(0.5 + 0.5*tanh(10*(v(in) - 0.5*v(vdd))))
cin in vss 5f
.ends outbuf
