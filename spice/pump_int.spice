.subckt pump_int vdd vss en_pump up upb dn dnb iint cal_force cal_tap0 cal_tap1 vtap_lo vtap_mid vtap_hi vint

* ENABLE
xenin enb en_pump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenip enb en_pump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRRORS
* Long devices of equal size on both sides, because up/down mismatch sets the static phase error.
xnref iint iint vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 8 to 39 uA
xnoff iint enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the mirror gate down when disabled
xndn ndn iint vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; down source, 1:1
xnleg pbias iint vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; Ii/4 into the PMOS bias diode
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; bias of the amplifier's PMOS tail only
xpoff pbias en_pump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the tail off when disabled

* UP SOURCE AND REPLICA
* The amplifier below sets the gate of the up source so that a replica of the up and down sources,
* with its switches on, balances at vint. The up current then equals the down current at the
* output voltage anywhere in the window. The replica node also takes both pump currents while
* they are steered off, so it serves as the dummy branch and holds the sources at vint.
xpup nup pctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; W/L 8, wider would slow the switched node
xprep prs pctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; same as xpup
xsurp rep vss prs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; on-state copy of the up gate
xsurn rep vdd prs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdrn rep vdd nrs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; on-state copy of the down gate
xsdrp rep vss nrs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrep nrs iint vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same as xndn
xpcoff pctl en_pump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the up source off when disabled
* Miller capacitor across the replica's up source, with a series resistor. The amplifier's own mirror
* poles sit near 20 MHz, so the loop must cross well below them. With 0.5 pF and no resistor it crossed
* at 5 to 20 MHz with no phase margin and oscillated near 7.5 MHz with the pumps idle. The resistor's
* zero (about 5 MHz) cancels the rep pole and removes the right-half-plane zero of the larger capacitor.
xcc pctl ccz sky130_fd_pr__cap_mim_m3_1 w=39 l=39 ; 3.1 pF, crossing 0.9 to 15 MHz over corners, codes and window
xrz ccz rep vss sky130_fd_pr__res_high_po w=1 l=30 ; 10 kOhm, at least 69 deg of margin; 15 kOhm puts a pole too near the crossing
xcrep rep vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF takes the switches' charge, which would otherwise kick pctl through xcc

* REPLICA AMPLIFIER
* Complementary inputs, because neither pair alone covers 0.47 to 1.37 V. Both halves add their
* output currents on pctl, which rises when rep is above vint.
xant ant iint vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; Ii/4 tail
xana ana rep ant vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; LVT, on down to 0.6 V, 1.4 mV of offset
xanb pctl vint ant vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xanla ana ana vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xanlb pctl ana vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xapt apt pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; Ii/4 tail
xapa apa rep apt apt sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; on up to 1.1 V, 1.9 mV of offset
xapb apb vint apt apt sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xapla apa apa vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xaplb apb apb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xapsa pctl apa vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sinks the rep side from pctl
xapfb apc apb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; folds the vint side up
xapc apc apc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xapsb pctl apc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; sources the vint side into pctl

* STEERING SWITCHES
* Transmission gates, so that each source node stays close to vint over the whole window and
* settles within the pulse. The up gate's PMOS half is low-threshold, because a standard one with
* its body at VDD is barely on at mid-window, where its threshold mismatch moved the static phase
* error by 35 ps rms.
xsuop vint upb nup vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carries the top of the window, shortest LVT length
xsuon vint up nup vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries the bottom of the window
xsudp rep up nup vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsudn rep upb nup vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdon vint dn ndn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carries the bottom of the window
xsdop vint dnb ndn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries the top of the window
xsddn rep dnb ndn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsddp rep dn ndn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATING CAPACITOR
* Ci = 7.5 pF holds the loop zero at fc/4 with Ii = Ip/4 and Ki/Kp = 3.
xci0 vint vss sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6 ; 1.87 pF a unit
xci1 vint vss sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6 ; same as xci0
xci2 vint vss sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6 ; same as xci0
xci3 vint vss sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6 ; same as xci0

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
* They take vint from the boost ladder below, whose taps follow the bias taps, and are sized so that
* their resistance stays a tenth of the boosted tap's.
xclon vint sello blo vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xclop vint sellob blo vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcmin vint selmid bmid vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcmip vint selmidb bmid vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xchin vint selhi bhi vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xchip vint selhib bhi vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* TAP BOOST
* While cal_force is high, a second ladder with the bias ladder's ratios and a thirtieth of its
* resistance drives the taps, so that the whole of Ci moved from one tap to another settles within
* the sequencer's 80 ns wait. It draws about 0.6 mA, during calibration only.
* Its units are equal 160 Ohm pieces, 5 ladder units each, so the ratios do not depend on the
* resistors' end resistance. Gates at the three taps tie it to the bias ladder while cal_force is
* high and cut it off while it is low, because its pieces between the taps would otherwise load the
* bias ladder's ratios.
xmbtp btop cafb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=300 l=0.15 nf=10 ad=43.5 as=52.2 pd=300.8 ps=360.96 ; about 8 Ohm, HVT: 21 nA off at ff, 125 C
xrb0 btop bh1 vss sky130_fd_pr__res_high_po w=5.73 l=1.6 ; 160 Ohm a piece
xrb1 bh1 bh2 vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb2 bh2 bh3 vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb3 bh3 bh4 vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb4 bh4 bhi vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb5 bhi bm1 vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb6 bm1 bm2 vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb7 bm2 bm3 vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb8 bm3 bmid vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb9 bmid bl1 vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb10 bl1 bl2 vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb11 bl2 bl3 vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb12 bl3 blo vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb13 blo bb1 vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb14 bb1 bb2 vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb15 bb2 bb3 vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb16 bb3 bb4 vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xrb17 bb4 bbot vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xmbtn bbot cal_force vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 ; about 8 Ohm
* While cal_force is low, xmbtp's off leakage would float the ladder near VDD, and the off cal
* switches' PMOS halves would pass it into vint (0.35 uA at ff, 125 C with a standard xmbtp).
xmbtk bbot cafb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the ladder at VSS
xtbhn bhi cal_force vtap_hi vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtbhp bhi cafb vtap_hi vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtbmn bmid cal_force vtap_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtbmp bmid cafb vtap_mid vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtbln blo cal_force vtap_lo vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtblp blo cafb vtap_lo vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends pump_int
