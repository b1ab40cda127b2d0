.subckt pfd vdd vss en_pump ref div up upb dn dnb

* INPUT BUFFERS
* Both inputs see the same two inverters and the same flip-flop clock load.
xiref1 ref vss vss vdd vdd refb sky130_fd_sc_hd__inv_1
xiref2 refb vss vss vdd vdd refclk sky130_fd_sc_hd__inv_1
xidiv1 div vss vss vdd vdd divb sky130_fd_sc_hd__inv_1
xidiv2 divb vss vss vdd vdd divclk sky130_fd_sc_hd__inv_1

* PHASE DETECTOR
xffup refclk vdd rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1
xffdn divclk vdd rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1

* RESET DELAY
* A nand and two more gates hold the reset back, so that up and dn last about 250 ps at ss, the
* shortest at which both pumps still reach full current. A longer pulse multiplies the up/down
* mismatch into static phase error.
* The first of the two is a nand with en_pump, so both flip-flops are held reset while the pumps
* are off and whatever state the supply ramp left in them is cleared before en_pump rises. The
* reset goes through the delay gates, not past them, so the pulse keeps its path (252 ps at tt, against
* 248 ps with an inverter there).
xrnand qup qdn vss vss vdd vdd rst0 sky130_fd_sc_hd__nand2_1
xrd1 rst0 en_pump vss vss vdd vdd rst1 sky130_fd_sc_hd__nand2_1
xrd2 rst1 vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1

* UP DRIVERS
* The complement goes through an always-on transmission gate in place of an inverter, so up and upb
* switch together.
* The up gate's PMOS is wider than the down gate's, which at tt puts up's rise 14 ps after dn's and
* upb's fall 17 ps before dnb's. Equal 0.42 um gates hold both skews to about 6 ps at every corner,
* but double the static phase error at ss (59 against 29 ps) and widen its mismatch spread (14.3
* against 11.8 ps rms).
xupi1n qupb qup vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; first stage
xupi1p qupb qup vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; 2:1 for equal edges
xupo1n up qupb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; drives both pumps' switches
xupo1p up qupb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 ; 2:1 for equal edges
xuptgn qup vdd qupd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum size slows the complement toward the inverter path
xuptgp qup vss qupd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wider than the down gate's for the static error at ss
xupo2n upb qupd vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; drives both pumps' switches
xupo2p upb qupd vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 ; 2:1 for equal edges

* DOWN DRIVERS
xdni1n qdnb qdn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; first stage
xdni1p qdnb qdn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; 2:1 for equal edges
xdno1n dn qdnb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; drives both pumps' switches
xdno1p dn qdnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 ; 2:1 for equal edges
xdntgn qdn vdd qdnd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum size slows the complement toward the inverter path
xdntgp qdn vss qdnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum size slows the complement toward the inverter path
xdno2n dnb qdnd vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; drives both pumps' switches
xdno2p dnb qdnd vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 ; 2:1 for equal edges

.ends pfd
