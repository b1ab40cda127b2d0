* ENABLE KICK
* kick = 0 leaves the ring held.
ven enin 0 pulse(0 {vdd*kick} 0.2n 50p 50p 1 2)
xen enin 0 0 vdd vdd en_vco sky130_fd_sc_hd__buf_2

* RESTING RING
* Hold the varactor gates and wells with .ic through the operating point; ngspice releases them
* at the first step. At ss and -40 C the point needs true gmin stepping, which drops node sets
* after its first step, and Newton then overshoots the varactors into a cosh overflow.
.ic v(ph1)=0 v(ph2)={vdd} v(ph3)={vdd}
.ic v(vint)={vdd*(1-slow)} v(vprop)={vdd*(1-slow)}

* BAND CODE AND CONTROL LINES
* slow = 0 is band 0 with both control lines at VDD, slow = 1 is band 63 with both at 0 V.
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

* RING
xvco vdd 0 en_vco band0 band1 band2 band3 band4 band5 vint vprop iai ph1 ph2 ph3 vco vco_core
xruns 0 vco vint vprop vco_runs
