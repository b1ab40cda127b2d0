.subckt vco_core vdd vss en_vco band0 band1 band2 band3 band4 band5 vint vprop iai ph1 ph2 ph3 vco

* RING
xs1 vdd vss ph3 ph1 sw0 sw1 sw2 sw3 sw4 sw5 vint vprop pbias nbias vco_stage_inv
xs2 vdd vss ph1 ph2 sw0 sw1 sw2 sw3 sw4 sw5 vint vprop pbias nbias vco_stage_inv
xs3 vdd vss ph2 en_vco ph3 sw0 sw1 sw2 sw3 sw4 sw5 vint vprop pbias nbias vco_stage_nand

* TAP
xmtn vco ph2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the divider and output buffer inputs
xmtp vco ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the NMOS

* BAND DRIVERS
* A set band bit pulls its switch gates low, which puts its units on the nodes.
xmbn0 sw0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
xmbp0 sw0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static
xmbn1 sw1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
xmbp1 sw1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static
xmbn2 sw2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
xmbp2 sw2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static
xmbn3 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
xmbp3 sw3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static
xmbn4 sw4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
xmbp4 sw4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static
xmbn5 sw5 band5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
xmbp5 sw5 band5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static

* ACTIVE-INDUCTOR BIAS
* Both mirror gates are filtered to about 100 ns, so the diodes' and the
* reference's noise above the loop bandwidth does not reach i1 and i2.
xmdn iai iai vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 uA diode, long for low flicker
xrn iai nbias vss sky130_fd_pr__res_high_po w=0.35 l=75 ; about 71 kOhm
xmcn vss nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 0.2 pF beside the 1.6 pF of mirror gates
xmln pdio nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copies the 20 uA into the PMOS diode
xmdp pdio pdio vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; PMOS diode of the i1 mirrors
xrp pdio pbias vss sky130_fd_pr__res_high_po w=0.35 l=75 ; about 71 kOhm
xmcp vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 0.5 pF beside the 1.2 pF of mirror gates
.ends
