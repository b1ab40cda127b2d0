.subckt bias vdd vss en_bias iai icp vcm vtap_lo vtap_mid vtap_hi

* ENABLE
xmeninvp enb en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives only switch gates
xmeninvn enb en_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives only switch gates

* BETA MULTIPLIER
xmbn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, kept in strong inversion for a constant gm
xmbn2 pb nb nsrc vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four times xmbn1
xrbs nsrc vss vss sky130_fd_pr__res_high_po w=0.69 l=38.25 ; sets the 10 uA unit
xmbp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; low overdrive leaves drain room for xmbn2 at ss and -40 C
xmbp2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xmbp1

* START-UP
xmstsw strt enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only
xrst strt kick vss sky130_fd_pr__res_high_po w=0.35 l=300 ; about 6 uA, the only standing cost of the start-up leg
xmstinj pb kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls pb down until the core conducts
xmstoff kick nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds kick near ground against xrst
xmstclr kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; switch only

* SHUTDOWN
xmoffpb pb en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only
xmoffnb nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only

* ACTIVE-INDUCTOR CURRENT
xmiai iai pb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; two units, 20 uA

* RESISTOR LADDER
* Both ends are switched so that vcm stays at VDD/2 with the switch resistance.
xmladp ltop enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; about 0.1 kOhm against 90 kOhm
xrl1 ltop vtap_hi vss sky130_fd_pr__res_high_po w=0.69 l=51.96 ; 25 units of 1 kOhm
xrl2 vtap_hi vtap_mid vss sky130_fd_pr__res_high_po w=0.69 l=41.35 ; 20 units
xrl3 vtap_mid vx vss sky130_fd_pr__res_high_po w=0.69 l=26.49 ; 13 units
xrl4 vx vtap_lo vss sky130_fd_pr__res_high_po w=0.69 l=13.75 ; 7 units, vx is 32/90 of VDD
xrl5 vtap_lo lbot vss sky130_fd_pr__res_high_po w=0.69 l=51.96 ; 25 units
xmladn lbot en_bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same resistance as xmladp
xcthi vtap_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; absorbs the integral node's cal switch charge
xctmid vtap_mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; also the vcm buffer reference
xctlo vtap_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; same as vtap_hi
xctx vx vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; filters the V/R reference

* V/R REFERENCE
xmrtail rtail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half a unit, 5 uA
xmrina rdiode vrep rtail rtail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; LVT PMOS pair, because a standard one starves the tail at ss and -40 C
xmrinb rgate vx rtail rtail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmrina
xmrlda rdiode rdiode rsink vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, because its drain sits well above that of xmrldb
xmrldb rgate rdiode rsink vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xmrlda
xmrref vrep rgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide, so rgate stays above the OTA's low limit at ss and -40 C
xmricp icp rgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; copy of xmrref, its drain near vrep
xrrep vrep vss vss sky130_fd_pr__res_high_po w=1 l=122 ; replica of Rp, 40 kOhm
xcrc rgate vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; dominant pole of the V/R loop
xmoffr rgate en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only
* The load is opened as well, because rgate at VDD would otherwise feed the load back through the input pair.
xmrsw rsink en_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a few mV at 5 uA

* VCM BUFFER
* A separate low-overdrive NMOS reference, because nb leaves the tail in triode at a 0.86 V input.
xmcrefp nc pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half a unit, 5 uA
xmcrefn nc nc vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 0.15 V overdrive, long against the sink's higher drain
xmoffnc nc enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; switch only
xmctail ctail nc vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 5 uA
xmcina cdiode vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; LVT for headroom at 0.86 V and cold
xmcinb cgate vtap_mid ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmcina
xmclda cdiode cdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low VSG keeps the input pair saturated, one eighth of xmcout
xmcldb cgate cdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmclda
* The shunt limits the first stage gain so that the vcm decoupling stays the dominant pole.
xrcsh cgate cdiode vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 kOhm halves the offset of 100 kOhm and still settles without ringing
xmcout vcm cgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 20 uA standing, sources freely
xmcsink vcm nc vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 20 uA, twice the largest average pump current, trimmed for the higher drain
xmoffc cgate en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only
* The buffer alone slews too slowly to charge the decoupling at enable. This follower from vtap_hi does most of it
* and is cut off as vcm nears 0.9 V.
xmckick vdd vtap_hi vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; charges the 45 pF in about 0.3 us

* VCM DECOUPLING
* A 1 ns pump pulse of 160 uA lands on these capacitors before the buffer can react, so about 45 pF keeps the step under 5 mV.
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mf=6 ; six units of 1.8 pF, mf for the kit's mismatch of six
xmvcm vss vcm vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=15.95 as=15.95 pd=113.2 ps=113.2 m=4 mult=4 ; gate oxide under the MIM array, four of about 8 pF
.ends bias
