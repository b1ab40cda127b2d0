.subckt picklock vdd vss ref_in clk_out fdiv en_bias en_vco en_pump
+ band0 band1 band2 band3 band4 band5 nsel0 nsel1
+ iptrim0 iptrim1 iptrim2 iptrim3 iptrim4 cal_force cal_tap0 cal_tap1
+ frac_en modulus0 modulus1 modulus2 modulus3 modulus4

* BIAS
xbias vdd vss en_bias iai icp vcm vtap_lo vtap_mid vtap_hi bias

* PHASE DETECTOR AND PUMPS
xpfd vdd vss en_pump ref_in fdiv up upb dn dnb pfd
xprop vdd vss en_pump up upb dn dnb icp iptrim0 iptrim1 iptrim2 iptrim3 iptrim4
+ cal_force vcm vprop iint pump_prop
xint vdd vss en_pump up upb dn dnb iint cal_force cal_tap0 cal_tap1
+ vtap_lo vtap_mid vtap_hi vint pump_int

* OSCILLATOR
xvco vdd vss en_vco band0 band1 band2 band3 band4 band5 vint vprop iai ph1 ph2 ph3 vco vco_core
xruns vss vco vint vprop vco_runs

* DIVIDERS AND OUTPUT
xdiv2 vdd vss vco half div2_tspc
xdiv8910 vdd vss half nsel0 nsel1 fdiv_int div8910_tspc
xmmd_buffer vdd vss vco frac_en mmd_clock mmd_buffer
xmmd vdd vss mmd_clock frac_en modulus0 modulus1 modulus2 modulus3 modulus4 fdiv_frac div_mmd
xselect fdiv_int fdiv_frac frac_en vss vss vdd vdd fdiv sky130_fd_sc_hd__mux2_2
xout vdd vss vco clk_out outbuf

xdecap vdd vss decap
.ends picklock

.subckt vco_runs vss vco vint vprop

* FLOORPLAN
* vco_core is 325 um wide and 90 um high. The pumps and the bias sit beyond its left edge, where
* vint has its port. The divider and the output buffer sit above its right end, where the vco
* port leaves the top edge at x = 269 um beside the band bits. The extraction carries every
* wire inside the core, so only the runs between the blocks are loaded here.

* TAP
* About 50 um of metal 3 from the vco port up to the first stages of both dividers and across to
* the output buffer, with the via stacks at the three inputs.
cvco vco vss 6f

* CONTROL LINES
* vint: about 30 um of metal 3 at 0.08 fF/um from the integral pump to the port at the left edge.
* vprop: its port lies 57 um inside the left edge, so the run from the proportional pump is
* about 90 um of metal 3, much of it over the core's first stage.
cvint vint vss 3f
cvprop vprop vss 8f
.ends vco_runs
