.subckt pump_prop vdd vss en_pump up upb dn dnb icp iptrim0 iptrim1 iptrim2 iptrim3 iptrim4 cal_force vcm vprop iint

* ENABLE AND CAL LOGIC
xenin enb en_pump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenip enb en_pump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcain calb cal_force vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcaip calb cal_force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE DIODE
* One DAC unit is w=2 l=2, which carries Iu = icp/4. The long channel keeps the legs matched and away from the edge of saturation.
xnref icp icp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four units for 16 uA
xnoff icp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the mirror gate down when disabled

* DOWN DAC
* Full-scale legs sink the down current directly, with a series switch in each drain.
xdb icpd_b icp vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 8 units, the fixed part
xdb0 icpd_0 icp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 unit
xdb1 icpd_1 icp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 units
xdb2 icpd_2 icp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 units
xdb3 icpd_3 icp vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 8 units
xdb4 icpd_4 icp vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 16 units
xds ndn en_pump icpd_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switch width follows the leg, under 20 mV drop
xds0 ndn iptrim0 icpd_0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xds1 ndn iptrim1 icpd_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds2 ndn iptrim2 icpd_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds3 ndn iptrim3 icpd_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xds4 ndn iptrim4 icpd_4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* UP DAC
* A half-scale copy feeds the PMOS diode, which the up source mirrors at 2:1, to save one branch of Ip.
xub icpu_b icp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 units
xub0 icpu_0 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half unit
xub1 icpu_1 icp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 unit
xub2 icpu_2 icp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 units
xub3 icpu_3 icp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 units
xub4 icpu_4 icp vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 8 units
xus pbias en_pump icpu_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xus0 pbias iptrim0 icpu_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum width
xus1 pbias iptrim1 icpu_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xus2 pbias iptrim2 icpu_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xus3 pbias iptrim3 icpu_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xus4 pbias iptrim4 icpu_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS MIRROR
* LVT devices, because the standard PMOS needs about 1.3 V of gate drive at these currents.
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; carries Ip/2
xpoff pbias en_pump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the mirror off when disabled
xpup nup pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; Ip
xpint iint pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=2 ad=4.18 as=4.18 pd=29.38 ps=29.38 ; Ii = Ip/4 to the integral pump, a tenth narrower for its lower drain
xptail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; Ip/8 for the dummy buffer

* STEERING SWITCHES
xsuo vprop upb nup vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 156 uA with under 50 mV drop
xsud dummy up nup vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdo vprop dn ndn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as wide as the PMOS, because its source near 0.9 V leaves little gate drive
xsdd dummy dnb ndn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DUMMY BUFFER
* A PMOS pair keeps the input range up to about 1.2 V. Its output sinks the up/down mismatch while both pumps are off.
xota1 ota1 vprop tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion, low offset
xota2 dummy dummy tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xota3 ota1 ota1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xota4 dummy ota1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdum dummy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF holds the dummy through a full pulse

* LOOP FILTER
xrp vprop vcm vss sky130_fd_pr__res_high_po w=1 l=122 ; about 40 kOhm
xcp vprop vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.30 pF, with the wells (0.2 pF) the pole sits near 3.7 fc at ss

* CAL SWITCH
xcsn vprop cal_force vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsp vprop calb vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends pump_prop
