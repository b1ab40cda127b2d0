.subckt pump_int vdd vss en_pump up upb dn dnb iint cal_force cal_tap0 cal_tap1 vtap_lo vtap_mid vtap_hi vint

* ENABLE
xenin enb en_pump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenip enb en_pump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRRORS
* Long devices of equal size on both sides, because up/down mismatch sets the static phase error.
xnref iint iint vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 V overdrive at 15.6 uA
xnoff iint enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the mirror gate down when disabled
xndn ndn iint vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; down source, 1:1
xnleg pbias iint vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; feeds the PMOS diode, 1:1
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; LVT for headroom at 1.3 V
xpoff pbias en_pump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the mirror off when disabled
xpup nup pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; up source, 1:1
xptail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; Ii for the dummy buffer

* STEERING SWITCHES
xsuo vint upb nup vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide enough to settle the source node within the pulse
xsud dummy up nup vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdo vint dn ndn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdd dummy dnb ndn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DUMMY BUFFER
* Two pairs in parallel on one output cover the whole window, the PMOS pair at the bottom and the NMOS pair at the top.
xota1 ota1 vint tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion for input range
xota2 dummy dummy tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xota3 ota1 ota1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xota4 dummy ota1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xotn1 otn1 vint ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; LVT, still on at 1.3 V with the tail
xotn2 dummy dummy ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xotn3 otn1 otn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xotn4 dummy otn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xotnt ntail iint vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; Ii
xcdum dummy vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF

* INTEGRATING CAPACITOR
xci vint vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1.0 pF

* TAP DECODE
xcab cafb cal_force vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcabp cafb cal_force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0b t0b cal_tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt0bp t0b cal_tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1b t1b cal_tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt1bp t1b cal_tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslo cafb cal_tap1 cal_tap0 vss vss vdd vdd sello sky130_fd_sc_hd__nor3_1
xsmid cafb cal_tap1 t0b vss vss vdd vdd selmid sky130_fd_sc_hd__nor3_1
xshi cafb t1b cal_tap0 vss vss vdd vdd selhi sky130_fd_sc_hd__nor3_1
xilo sello vss vss vdd vdd sellob sky130_fd_sc_hd__inv_1
ximid selmid vss vss vdd vdd selmidb sky130_fd_sc_hd__inv_1
xihi selhi vss vss vdd vdd selhib sky130_fd_sc_hd__inv_1

* CAL SWITCHES
xclon vint sello vtap_lo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclop vint sellob vtap_lo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmin vint selmid vtap_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmip vint selmidb vtap_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchin vint selhi vtap_hi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchip vint selhib vtap_hi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends pump_int
