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

.subckt vco_stage_inv vdd vss in out sw0 sw1 sw2 sw3 sw4 sw5 vint vprop pbias nbias

* DRIVER
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=17.92 l=0.15 ad=5.1968 as=5.1968 pd=36.42 ps=36.42 ; twice the NMOS for matched edges
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=8.96 l=0.15 ad=2.5984 as=2.5984 pd=18.5 ps=18.5 ; 1.38 times the first cut, which centres the drawn core's range

* BAND SWITCHES
xms0 bot0 sw0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um a unit, plate RC well under an edge and a small off-state junction
xms1 bot1 sw1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 units
xms2 bot2 sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 units
xms3 bot3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 units
xms4 bot4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 16 units
xms5 bot5 sw5 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 32 units

* BAND UNITS
xc0_0 out bot0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; the generator's 2 um minimum, about 9.2 fF
xc1_0 out bot1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; bit 1, 2 units
xc1_1 out bot1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_0 out bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; bit 2, 4 units
xc2_1 out bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_2 out bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_3 out bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_0 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; bit 3, 8 units
xc3_1 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_2 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_3 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_4 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_5 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_6 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_7 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_0 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; bit 4, 16 units
xc4_1 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_2 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_3 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_4 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_5 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_6 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_7 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_8 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_9 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_10 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_11 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_12 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_13 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_14 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_15 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_0 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; bit 5, 32 units
xc5_1 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_2 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_3 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_4 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_5 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_6 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_7 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_8 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_9 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_10 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_11 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_12 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_13 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_14 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_15 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_16 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_17 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_18 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_19 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_20 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_21 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_22 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_23 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_24 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_25 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_26 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_27 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_28 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_29 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_30 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_31 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* VARACTORS
* 18 short fingers in parallel, one instance a finger as drawn: the drawn core's
* wiring dilutes the tuning, and 18 keep the bands overlapping by 2% at ss.
xvi0 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi1 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi2 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi3 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi4 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi5 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi6 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi7 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi8 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi9 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi10 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi11 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi12 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi13 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi14 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi15 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi16 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi17 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
* A third of the integral varactor, so the pump trim lands mid-range.
xvp0 out vprop vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvp1 out vprop vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvp2 out vprop vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvp3 out vprop vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvp4 out vprop vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvp5 out vprop vss sky130_fd_pr__cap_var_lvt w=5 l=0.18

* ACTIVE INDUCTOR
xmg1 gy out vss vss sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.3572 as=1.3572 pd=9.94 ps=9.94 ; gm1, sinks i1 once the node is past mid-rail
xmg2 sink gy out vdd sky130_fd_pr__pfet_01v8 w=9.36 l=0.15 ad=2.7144 as=2.7144 pd=19.3 ps=19.3 ; gm2, returns the gy swing to the node, capped at i2
xmi1 gy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=62.4 l=1 ad=18.096 as=18.096 pd=125.38 ps=125.38 ; i1 = 208 uA, 10.4 times the core's PMOS diode
xmi2 sink nbias vss vss sky130_fd_pr__nfet_01v8 w=41.6 l=2 ad=12.064 as=12.064 pd=83.78 ps=83.78 ; i2 = 208 uA, 10.4 times the iai diode
.ends

.subckt vco_stage_nand vdd vss in en out sw0 sw1 sw2 sw3 sw4 sw5 vint vprop pbias nbias

* DRIVER
xmpa out in vdd vdd sky130_fd_pr__pfet_01v8 w=17.92 l=0.15 ad=5.1968 as=5.1968 pd=36.42 ps=36.42 ; same pull-up as the inverter stages
xmpb out en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; only holds the node high while stopped
xmna out in mid vss sky130_fd_pr__nfet_01v8 w=17.92 l=0.15 ad=5.1968 as=5.1968 pd=36.42 ps=36.42 ; twice the inverter NMOS for the two-high stack
xmnb mid en vss vss sky130_fd_pr__nfet_01v8 w=17.92 l=0.15 ad=5.1968 as=5.1968 pd=36.42 ps=36.42 ; twice the inverter NMOS for the two-high stack

* BAND SWITCHES
xms0 bot0 sw0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um a unit, plate RC well under an edge and a small off-state junction
xms1 bot1 sw1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 units
xms2 bot2 sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 units
xms3 bot3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 units
xms4 bot4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 16 units
xms5 bot5 sw5 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 32 units

* BAND UNITS
xc0_0 out bot0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; the generator's 2 um minimum, about 9.2 fF
xc1_0 out bot1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; bit 1, 2 units
xc1_1 out bot1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_0 out bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; bit 2, 4 units
xc2_1 out bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_2 out bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_3 out bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_0 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; bit 3, 8 units
xc3_1 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_2 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_3 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_4 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_5 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_6 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_7 out bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_0 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; bit 4, 16 units
xc4_1 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_2 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_3 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_4 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_5 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_6 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_7 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_8 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_9 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_10 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_11 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_12 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_13 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_14 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_15 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_0 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; bit 5, 32 units
xc5_1 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_2 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_3 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_4 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_5 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_6 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_7 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_8 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_9 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_10 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_11 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_12 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_13 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_14 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_15 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_16 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_17 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_18 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_19 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_20 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_21 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_22 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_23 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_24 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_25 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_26 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_27 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_28 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_29 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_30 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_31 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* VARACTORS
* 18 short fingers in parallel, one instance a finger as drawn: the drawn core's
* wiring dilutes the tuning, and 18 keep the bands overlapping by 2% at ss.
xvi0 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi1 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi2 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi3 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi4 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi5 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi6 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi7 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi8 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi9 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi10 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi11 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi12 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi13 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi14 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi15 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi16 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvi17 out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
* A third of the integral varactor, so the pump trim lands mid-range.
xvp0 out vprop vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvp1 out vprop vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvp2 out vprop vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvp3 out vprop vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvp4 out vprop vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
xvp5 out vprop vss sky130_fd_pr__cap_var_lvt w=5 l=0.18

* ACTIVE INDUCTOR
xmg1 gy out vss vss sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.3572 as=1.3572 pd=9.94 ps=9.94 ; gm1, sinks i1 once the node is past mid-rail
xmg2 sink gy out vdd sky130_fd_pr__pfet_01v8 w=9.36 l=0.15 ad=2.7144 as=2.7144 pd=19.3 ps=19.3 ; gm2, returns the gy swing to the node, capped at i2
xmi1 gy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=62.4 l=1 ad=18.096 as=18.096 pd=125.38 ps=125.38 ; i1 = 208 uA, 10.4 times the core's PMOS diode
xmi2 sink nbias vss vss sky130_fd_pr__nfet_01v8 w=41.6 l=2 ad=12.064 as=12.064 pd=83.78 ps=83.78 ; i2 = 208 uA, 10.4 times the iai diode
.ends
