.subckt picklock vdd vss ref_in clk_out fdiv en_bias en_vco en_pump
+ band0 band1 band2 band3 band4 band5 nsel0 nsel1
+ iptrim0 iptrim1 iptrim2 iptrim3 iptrim4 cal_force cal_tap0 cal_tap1

* BIAS
xbias vdd vss en_bias iai icp vcm vtap_lo vtap_mid vtap_hi bias

* PHASE DETECTOR AND PUMPS
xpfd vdd vss ref_in fdiv up upb dn dnb pfd
xprop vdd vss en_pump up upb dn dnb icp iptrim0 iptrim1 iptrim2 iptrim3 iptrim4
+ cal_force vcm vprop iint pump_prop
xint vdd vss en_pump up upb dn dnb iint cal_force cal_tap0 cal_tap1
+ vtap_lo vtap_mid vtap_hi vint pump_int

* OSCILLATOR
xvco vdd vss en_vco band0 band1 band2 band3 band4 band5 vint vprop iai ph1 ph2 ph3 vco vco_core
xwires vss ph1 ph2 ph3 vco vint vprop vco_wires

* DIVIDERS AND OUTPUT
xdiv2 vdd vss vco half div2_tspc
xdiv8910 vdd vss half nsel0 nsel1 fdiv div8910_tspc
xout vdd vss vco clk_out outbuf

xdecap vdd vss decap
.ends picklock
