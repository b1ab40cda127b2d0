* ENABLE KICK
ven enin 0 pulse(0 {vdd*kick} 0.2n 50p 50p 1 2)
xen enin 0 0 vdd vdd en_vco sky130_fd_sc_hd__buf_2

* RESTING RING
* As in the divider bench: the varactor gates and wells are held with .ic through the operating
* point, and the ideal counter starts at 0.
.ic v(ph1)=0 v(ph2)={vdd} v(ph3)={vdd}
.ic v(vint)={vdd*(1-slow)} v(vprop)={vdd*(1-slow)}

* BAND CODE AND CONTROL LINES
vband bandin 0 {vdd*slow}
rbb0 bandin band0 1k
rbb1 bandin band1 1k
rbb2 bandin band2 1k
rbb3 bandin band3 1k
rbb4 bandin band4 1k
rbb5 bandin band5 1k
vctl ctlin 0 {vdd*(1-slow)}
rint ctlin vint 200
cint vint 0 1p
rprop ctlin vprop 200
cprop vprop 0 1p

* BIAS
ren_bias vdd en_bias 1k
xbias vdd 0 en_bias iai icp vcm vtap_lo vtap_mid vtap_hi bias
xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RING AND THE TAP'S OTHER LOADS
xvco vdd 0 en_vco band0 band1 band2 band3 band4 band5 vint vprop iai ph1 ph2 ph3 vco vco_core
xruns 0 vco vint vprop vco_runs
xdiv2 vdd 0 vco half div2_tspc
xdiv8910 vdd 0 half 0 0 fdiv_int div8910_tspc
xout vdd 0 vco clk_out outbuf
cload clk_out 0 200f
