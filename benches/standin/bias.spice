* Behavioural stand-in for bias.
.subckt bias vdd vss en_bias iai icp vcm vtap_lo vtap_mid vtap_hi
iai vdd iai 20e-6
icp vdd icp 16e-6
bvcm vcmi vss v = v(vdd)/2
rvcm vcmi vcm 10
bvlo vtap_lo vss v = v(vdd)*0.5/1.8
bvmid vtap_mid vss v = v(vdd)*0.9/1.8
bvhi vtap_hi vss v = v(vdd)*1.3/1.8
.ends bias
