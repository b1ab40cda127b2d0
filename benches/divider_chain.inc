* SUPPLY
vsup vdd 0 {vdd}

* DIVIDE RATIO
* N = 16 until t18, then 18 until t20, then 20.
vnsel0 nsel0in 0 pwl(0 0 {t18} 0 {t18 + 0.1n} {vdd} {t20} {vdd} {t20 + 0.1n} 0)
vnsel1 nsel1in 0 pwl(0 0 {t20} 0 {t20 + 0.1n} {vdd})
rnsel0 nsel0in nsel0 1k
rnsel1 nsel1in nsel1 1k

* DIVIDER AND THE TAP'S LOADS
* As in picklock in integer mode: frac_en low gates the fractional divider's buffer off, which
* stays on the tap as its load, and the mux passes the integer divider to fdiv. The held chain
* behind the buffer is left out, as in the loop decks. The drive runs hang the same loads on the
* inverter, so the chain's clock sees the tap's own devices.
xdiv2 vdd 0 vco half div2_tspc
xdiv8910 vdd 0 half nsel0 nsel1 fdiv_int div8910_tspc
xmmd_buffer vdd 0 vco 0 mmd_clock mmd_buffer
xout vdd 0 vco clk_out outbuf
cload clk_out 0 200f

* MUX AND THE LOGIC'S INPUT
xselect fdiv_int 0 0 0 0 vdd vdd fdiv sky130_fd_sc_hd__mux2_2
xlogic fdiv 0 0 vdd vdd fdiv_load sky130_fd_sc_hd__inv_1
