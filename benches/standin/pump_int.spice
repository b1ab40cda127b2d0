* Behavioural stand-in for pump_int.
.subckt pump_int vdd vss en_pump up upb dn dnb iint cal_force cal_tap0 cal_tap1 vtap_lo vtap_mid vtap_hi vint
+ ci=1e-12
riint iint vss 10k
bpump vss vint i = v(iint)/10k*(v(up) - v(dn))/v(vdd)*(v(cal_force) < 0.9)
ci vint vss {ci}
bcal vint vss i = (v(vint) - (v(cal_tap1) > 0.9 ? v(vtap_hi) : v(cal_tap0) > 0.9 ? v(vtap_mid) : v(vtap_lo)))/1k
+ *(v(cal_force) > 0.9)
.ends pump_int
