* Behavioural stand-in for pump_prop.
.subckt pump_prop vdd vss en_pump up upb dn dnb icp iptrim0 iptrim1 iptrim2 iptrim3 iptrim4 cal_force vcm vprop iint
+ iunit=4e-6 rp=40e3 cp=0.42e-12
bcode code vss v = 8 + (v(iptrim0)>0.9) + 2*(v(iptrim1)>0.9) + 4*(v(iptrim2)>0.9)
+ + 8*(v(iptrim3)>0.9) + 16*(v(iptrim4)>0.9)
bpump vss vprop i = iunit*v(code)*(v(up) - v(dn))/v(vdd)*(v(en_pump) > 0.9)*(v(cal_force) < 0.9)
bint vdd iint i = 0.1*iunit*v(code)*(v(en_pump) > 0.9)
rp vprop vcm {rp}
cp vprop vss {cp}
bcal vprop vcm i = (v(vprop) - v(vcm))/100*(v(cal_force) > 0.9)
ricp icp vss 30k
.ends pump_prop
