* THE TAP'S OTHER LOADS
xdiv2 vdd 0 vco half div2_tspc
xdiv8910 vdd 0 half 0 0 fdiv_int div8910_tspc
xout vdd 0 vco clk_out outbuf
cload clk_out 0 200f
