Design failures
===============

Each entry is a failure met while designing, with its cause and its fix.
Figures come from the schematic unless an entry says otherwise.

Bias
----

Current drawn with the bias disabled
   With en_bias low the bias drew 50 uA at tt.
   Pulling the V/R amplifier's output to VDD fed its NMOS load back through the input pair, whose gates sat at 0 V.
   A switch in the load's common source now opens with the enable, and the off current is 1.5 to 35 nA.

vcm 12 mV low
   The vcm buffer's PMOS loads (1/2 um) needed 1.3 V of source-gate voltage, which pushed the input pair into triode.
   The loads are now 4/1 um.

vcm 18 mV low
   The buffer's tail and sink were mirrored from the beta multiplier's high-overdrive gate line, which left the tail in triode.
   They now have their own low-overdrive reference (l = 4 um), and the shunt that sets the first stage's gain was raised from 100 to 200 kOhm.
   The offset is -3.6 mV at tt.

vcm not settled 1.4 us after enable
   The shunt-loaded first stage cannot source much current into the 45 pF of decoupling.
   A follower from vtap_hi now charges vcm at enable and cuts off near 0.9 V, and the ladder current was raised from 10 to 20 uA.
   vcm settles in 310 to 565 ns over the corners.

V/R amplifier starved at ss and -40 C
   With a standard-threshold PMOS pair the tail had 12 mV across it and carried 0.42 uA.
   The pair is now low-threshold, and the PMOS mirrors are wider (16/2 um).

Offset of the V/R amplifier
   The offset was 4.2 mV at tt and 7.9 mV at ss and -40 C, from drain-induced barrier lowering in an l = 1 um pair with unequal drain voltages.
   The pair is now 8/2 um and its loads l = 4 um, which gives 2.5 and 4.1 mV.

VCO core
--------

Transient aborted on the varactor model
   Runs stopped with a cosh overflow and "timestep too small".
   The kit varactor's well resistance changes steeply, with a kink, against gate voltage, and with the ring's fast edges Newton overshot by hundreds of volts.
   The varactors now use short fingers (l = 0.18 um, 15 in parallel through the kit's vm), the benches damp the trapezoidal rule slightly (xmu = 0.4), and a node set starts Newton at the ring's resting state.
   A bench that starts from a cold supply skips the operating point instead, since every node then starts at 0 V.

Band 0 tuned only 1.8%
   One wide varactor finger of l = 0.18 um put about 1.1 kOhm of poly and well resistance in series with it.
   Splitting it into 5 um fingers restored the tuning.

Overlap of 1.11% at ss
   The MIM spread moves the bank ratio from 2.8 at ff to 4.4 at ss, so the narrow bands at the slow end lost their overlap.
   Larger varactors brought the overlap at ss to 2.2%.

Band units below the layout generator's minimum
   The first units were 1.5 um square, under the 2 um minimum of the kit's MIM generator.
   The units are now 2 um square, and the ring was scaled to match, which raised its power to about 4.0 mW near 1000 MHz.

Slow bias filter on the PMOS side
   The PMOS-side filter of the active-inductor bias settled with 73 ns instead of about 100 ns.
   A larger MOS capacitor and a re-tuned resistor set both sides near 100 ns.

Dividers and output buffer
--------------------------

Toggle that miscounted when slow and hot
   At ff, 1.71 V and 125 C, the last toggle of div8910_tspc divided by 8 instead of 16 at a 0.12 GHz input.
   Its clock-high phase is long, and leakage through the off clock PMOS lifted the floating low node until it discharged the next one.
   An NMOS keeper held that node at only 1.3 to 1.6 V while the latch was open and then stopped the toggle altogether, so it was removed.
   The clock PMOS is now 0.6 um long and the pull-down 1 um wide, so leakage alone keeps the node low, and the chain counts at 0.12 GHz.

Duty cycle near its limit at N = 18
   With the mode gate fed from the buffered output, the high phase was the five-cycle half, which gave 57% at 2.9 GHz.
   The gate now takes the toggle's internal node, which gives about 46%.

Divider input capacitance
   The first div2_tspc loaded the VCO's tap with 6.1 fF. Smaller clocked devices brought it to 4.05 fF, and it still counts at 4.4 GHz at ss and 125 C.

Fractional divider lost a cycle at ff
   In the mmd bench at ff and 0.33 GHz a cycle of 16 after one of 22 came out as 32 input periods with a 75% duty, one fdiv_frac period missing.
   The half-cycle timer's kit flip-flops on the rise of out1 took end2 and the clear from out2, which the 2/3 cells change within a gate delay of that rise, so at ff a flip-flop caught the new value and the set pulse lost its token.
   The token is now taken from start and the clear is retimed on the fall of out1, so these flip-flops sample only signals that change on the other edge. The same bench then counted all 60 periods at tt and ff, with a duty of 41.3 to 53.9% (signoff sim benches/mmd.toml mmd, schematic, 23 December).

Divider bench voided at ss and -40 C
   At this crossing the operating point converged only through true gmin stepping, and the node set on the ring held only for its first step.
   Newton then drove a varactor's gate and well about 150 V apart, and its cosh overflowed.
   The bench now holds the varactor gates and wells with .ic through the operating point, and ngspice releases them at the first step.

Fractional divider's clocked nodes floating in integer mode
   With its clock gated low, each div23_tspc leaves fo and the node behind modout driven by no device, because their clocked pull-downs are off and their pull-ups wait on the precharged node.
   In a copy of the tt divider deck (fastest setting, integer run only, ngspice outside signoff, 23 December) the idle chain needed source stepping for its operating point and raised the run's CPU from 155 s without the chain to more than 660 s. A hold device on each of the two nodes brought it to 447 s.
   Fixed: each cell has a hold input that pulls fo and the node behind modout low, so a held cell sits at fo low and modout high. frac_en low holds every cell, and the last cell is also held while the extension leaves it out.

Fractional divider's cost in the integer runs
   Even held still, the chain's kit gates (the modulus latch and the half-cycle timer, about 30 standard cells) made the divider bench's integer run at tt 4.5 times as long, and the whole bench ran past signoff's 30 minutes at ss and ff.
   The timer is gone (design review, V20), but the chain of four cells, the five latch flip-flops, the retiming flip-flop and the output gates still has about as many devices as the rest of the top. In 150 ns of the whole top at tt with the pumps off (ngspice outside signoff, 24 December), the held chain took the run from 50.7 s to 108.5 s of CPU, with the same 15 113 time points and 50 354 iterations: it costs its device evaluations, not a harder solution.
   Fixed: the loop decks, the divider bench and the start-up bench leave the held chain out behind its gated buffer, which stays on the vco tap (benches/standin/div_mmd.spice); the fractional divider runs on its own bench, fracdiv, which no fault reruns.
   The start-up bench kept the chain at first, because without it the ring's settling time at tt read 78.8 ns against 117.6 ns (signoff sim startup at tt, both ways, 24 December). That bench stops once the frequency is steady, and the two runs stopped at 1.80 and 2.00 us; cut at 1.80 us, the record with the chain reads 109.3 ns by the same measure. Two copies of its tt deck were then run to a fixed 2.3 us, with the chain and with the stand-in (ngspice outside signoff, 24 December). The ring's frequency in each 40 ns window from en_vco to the end agreed within 0.03%, with the sign changing from window to window, and its 720th edge after en_vco lay 9 ps apart. The chain does not move the ring. The settling figure moves with where the record ends, because its final value is the last five-cycle frequency, which scatters by 0.05% (one standard deviation), and the ring still rises by 0.02 to 0.05% in 40 ns where it crosses 0.5%. Read by startup_post's measure on the same two records cut at 1.8, 2.0 and 2.3 us, the run with the chain gives 64.8, 181.5 and 181.5 ns and the run without it 126.0, 145.4 and 145.4 ns. The chain doubled the run's CPU (671.9 s against 319.4 s).
   Open: the settling figure's scatter with the record's end, tens of ns against the row's 320 ns.

First period of modulus 20 counted 32
   In the divider bench with the chain driven by the extracted ring at its fastest setting, the first period of modulus 20 after the start, following four periods of 12 and 13, lasted 32 ring periods at tt, ss and ff. Every other period counted right, the steps 15 to 22 and 16 to 23 included.
   The last cell had not run since the start when the modulus first reached 16, and it waited on stopped dynamic nodes.
   Fixed: the last cell is held statically (fo low, modout high) while the extension leaves it out, and fdiv rises only at the load point. fracdiv counts every period of its sequence right, the first ones above 15 after the start and the crossings of 12 to 31 included, at both settings at tt, ss and ff (Runs in the datasheet).

Fractional divider bench voided at ff by its idle-current point
   fracdiv read the chain's idle current from a bare operating point after its two runs. At ff a varactor's cosh overflowed there, because .ic holds the varactor gates and wells only through the operating point of a transient run, and the bench gave no figure.
   The idle current now comes from a 12 ns run with the ring and the chain held, from the same held operating point as the main runs: 0.0049, 0.096 and 0.33 uA at tt, ss and ff.

Fractional divider one period short after a start from the operating point
   fracdiv starts its runs with frac_en high, so the chain's cells begin from whatever state the operating point gives them. With the core's transistor fingers merged (Continuous integration over its two-core budget, item 13) the operating point changed, and at tt the chain counted M - 1 input periods at every modulus of the fastest run, 148 of 148 periods, with the retimed rise at its usual 470 ps after a ring edge and the fall four input periods late against the load point (load gap 2.83 periods against 6.83; signoff sim fracdiv at tt, 24 December).
   On the chip the chain leaves its held state when frac_en rises, with every cell at fo low and modout high. With frac_en rising 2 ns after the start the same netlist counted every period right at tt, ss and ff, with the high times within 0.015 input periods and the setup within 0.2 ps of the CI run of commit e6e2312 (signoff sim fracdiv at each corner, 24 December). That change to the bench is taken with the merge.
   Open: the chain held that count for the whole run, so a state that divides by M - 1 is stable once reached. The held start rules it out at the start, but no run has shown whether a disturbance in fractional mode can reach it, or whether the chain leaves it.

Fractional divider one period long at 2.9 GHz at tt
   The chain is designed to count at 2.9 GHz (the plan's aim, 1.5 times the fastest setting at ff). On its own bench from an ideal clock at tt, 2.9 GHz gave five periods one input period long, at the moduli 13, 17, 21, 25 and 29 (p0 high, p1 low), and 2.2 GHz counted all 30 (copies of the signoff tt deck of benches/mmd.toml run in ngspice outside signoff, 24 December). ff at 2.9 GHz and ss at 1.5 GHz counted all of them. The fastest setting at tt is 1.43 GHz, so the miss lies between 1.5 and 2 times the fastest ring.
   Open: the cause is not found. The moduli that miss are those where the first cell swallows and the second does not.

Fractional divider released with its clock stopped, and its first period after a start
   frac_en came straight from its register and released the cells whenever it was high (design review, V30), so fractional mode set before the PLL was enabled left fo and the node behind modout floating for the 1 us bias wait. A held start also began with a period that was not the modulus: the held cells keep end2 high, which the retiming flip-flop took on the first clock rise, and fdiv_frac kept whatever it held, so fdiv first rose at the release and the first period counted 6 input periods where 18 was presented (schematic, private bench at tt with frac_en rising 3 ns into the run). The modulus latch, clocked at the rise of end2, also kept its old bits through the first cycle.
   Fixed: two static reset flip-flops, held reset while frac_en is low and clocked on the fall of the chain's clock, release the cells on the second fall after frac_en; until then the held state is restored in every low phase of the clock. The retiming flip-flop and the output latch are held low until end2 first falls after the release, so fdiv first rises at a load point, and the modulus latches are latches open while end2 is high, so the held cells take the bits presented at the release. From the schematic, every period from the first rise of fdiv counted its modulus over 12 to 31, the crossings 15/16 and 12/31 both ways and the steps 15 to 17 and 18 to 16, at 1.43, 1.19 and 1.93 GHz and at 0.43 GHz, with the bits changing 2.65 ns after the fall of fdiv, from frac_en raised at six phases of the input period (runt pulses from the buffer of 0.27 to 1.15 V peak among them) and from frac_en raised 1 us before the clock started: 0 miscounts in 272 periods (signoff sim of a private bench at tt, ss and ff, 25 December). The chain has 40 devices more, and the bench's tt run at 1.43 GHz took 104.7 against 86.6 s of CPU, the two run side by side.
   A bench that starts with frac_en already high at its operating point leaves the two flip-flops to that operating point: at tt and ff it released the cells there, and with the clock then stopped for 1 us the first period at ff counted 27 for 18 (schematic, the same bench). On the chip the register resets frac_en low, which resets them, so such a case must raise frac_en after the start.
   Not found: the state that divided by M - 1 (Fractional divider one period short after a start from the operating point). A logic model of the four cells (fo and modout of each, all 256 states, every modulus and a 200-entry random sequence with the bits loaded at each rise of end2) leaves no load-to-load period wrong after the first. On the old schematic at tt (the private bench), 76 random draws of every cell's stored nodes and the latch outputs (seed 1) and 16 draws at random levels (seed 7) miscounted at most the first period after the first rise of fdiv, and 128 combinations of fo and the node behind modout (those with the last cell's node low, y and ym matched, the clock low at the start) counted every period. The new chain, started from the same 128 with its flip-flops and arming latch set released, counted every period in 110 of them and a first period of 28 for 18 in the other 18, all with the third cell's end2 starting low, so the latches start closed and the first rise comes from the retiming flip-flop's starting state, not from a load point (the latch outputs were not recorded, so the 28 is read as bits left by the operating point); every period after the first was right. A short copy of fracdiv's tt deck started from its operating point on the merged core counted right too.
   The state was then reached from a held start of the old chain driven from the kit inverter at tt, with the modulus bits changing 2.5 ns after the fall of fdiv: after a first period of 6 for 18 the chain counted M - 1 at every later period (ngspice outside signoff on fracdiv's tt deck, 25 December). Its cells' stored nodes at 100.09 ns, at a rising edge of the pulse, are fracdiv's forced start (benches/fracdiv_forced.inc). Started from them with its flip-flops and arming latch released, the new chain counted 17 for 18 in its first period and every later period right at tt and ss, and every period right at ff (forced_recovery_periods 1, 1 and 0 in fracdiv, signoff sim, 25 December). Open: the mechanism that held the old chain in that state.

Fractional divider bench with one deck for the ring and the inverter
   The first form of the bench switched the ring and the inverter in and out of one deck with .if on a parameter. Any .if, even .if (1), left 45 of the kit's own parameters undefined when the deck was parsed with the corner's models (signoff sim fracdiv at tt, 25 December), so the deck never ran.
   Fixed: fracdiv is a command bench whose ring probes, inverter runs and ring run are separate decks, each built from the corner's header, the signed-off cells and the bench's includes.

Logic's delay as a transmission line in the fractional bench
   The bench's stand-in for the logic changed the modulus bits 2.5 ns after the fall of fdiv through an ideal transmission line. The line held the step near 2 ps all through the run, 146 460 time points for 821 input periods (about 178 a period) in the inverter run at the fastest setting at tt, which was stopped after several CPU-minutes (signoff sim fracdiv, 25 December).
   Fixed: four event-driven buffers of 0.55 ns each, each shorter than fdiv's shortest high phase, delay the counter's clock. The same run then took about 44 time points a period.

Logic's delay through event-driven buffers
   The buffers' analog-to-digital bridge kept its default delay of 1 ns, so the modulus bits changed 3.44 ns after the fall of fdiv, not 2.5 ns, later than the logic's timing allows. Every event also cut the step: in the inverter run at the fastest setting at tt the sequencer's events took the run from 3 553 to 6 490 time points and from 18 882 to 34 243 Newton iterations over its first 100 ns (ngspice outside signoff on fracdiv's tt deck, 25 December).
   Fixed: four stages of an RC and a threshold, each 0.58 ns and shorter than fdiv's shortest high phase, delay the counter's clock, and the bits change 2.40 to 2.53 ns after the fall. The whole fastest run at tt then took 61.4 s of CPU, against 106.2 s in the two-core CI run of 62d97a5 (signoff sim fracdiv, 25 December).

Fractional bench miscounting at ss at the slowest setting
   With the event-driven buffers gone, the pulse's breakpoints alone cut the step at the inverter's edges, and between them the step grew to its largest, a tenth of the period. At ss the slowest setting's run then read 41 for 19, 16 for 24 and five more wrong periods, with a largest step of 292 ps, and four wrong periods at 195 ps. At 117 ps and at 80 ps it counted every period, and the same run at tt counted every period at 218 ps (ngspice outside signoff on fracdiv's decks, 25 December). The chain's own edges between the clock's need the shorter step, whatever the clock's period.
   Fixed: every inverter run takes at most a tenth of the fastest setting's period a step at the corner (66 ps at tt, 85 ps at ss and 52 ps at ff), and the slowest setting counted every period at tt, ss and ff (signoff sim fracdiv, 25 December). At ff the shorter step is also the cheaper one, because at 80 ps Newton took 10.8 iterations a time point: a 200 ns piece of the slowest run took 56 780 iterations at 80 ps, 46 692 at 50 ps and 38 496 at 30 ps, where tt took 17 789 at 80 ps and 25 132 at 40 ps (ngspice outside signoff, 25 December).

Inverter faster than the ring, or off its duty cycle
   With 6 fF on the inverter the fastest setting's rise read 59 ps against the ring's 78 ps at tt, and with 20 fF the slowest setting's rise read 0.981 of the ring's at ss. At ss the kit clock inverter's fall is up to 1.7 times its rise, so with the pulse at the ring's duty cycle the inverter's read 60.0% against the ring's 54.7% at the fastest setting (signoff sim fracdiv, 25 December).
   Fixed: 10 fF at the fastest setting and 24 fF at the slowest, and a short run with the chain held measures the inverter's duty cycle before each sequence so that the pulse is trimmed by the difference. The bench fails when either edge of the inverter is faster than the ring's, when its period is more than 1% off 0.95 of the ring's, or when its duty cycle is more than one point off the ring's.
   The running chain loads the inverter more than the held one: at the fastest setting at tt the inverter's duty cycle read 0.45 points higher with the chain running, at a twenty-fifth and at a hundredth of the period, and the sequence runs' tenth of a period read its edges 13% slower than a twenty-fifth did (ngspice outside signoff on fracdiv's tt decks, 25 December). The trim run now runs the chain, and the inverter's edges are read there at a twenty-fifth of the period.

Device bypass and the operating point at ff
   With .options bypass=1, the fractional bench's start runs at ff began from an operating point with vco, the chain's clock, end2 and fdiv between 0.85 and 1.14 V, which settled within 50 ps. Without bypass the same deck started at 0 V on those nodes (signoff sim fracdiv at ff and ngspice outside signoff, 25 December). The forced start reads its first periods from such a state, and at ff its record showed an fdiv rise at 0.3 ps.
   Fixed: the forced start runs without bypass. The sequences and the other starts keep it, because their cells are held by frac_en low through the first 2 ns or more, and bypass took a third off their time per step (3.2 against 4.8 ms at tt).

PFD and pumps
-------------

Charge read wrong on a held node
   The trapezoidal rule rang without end on capacitors pinned by the bench's ideal hold source, so the measured charge per cycle was wrong.
   The bench now holds the node through 1 kOhm.

Pump currents 50% off at a coarse step
   A 40 ps maximum step read the down current as 9 uA against 4 uA in DC. The bench now steps at 10 ps at most.

Integral current ratio
   Ii/Ip was 0.126, from channel-length modulation of the 1 um LVT PMOS mirror, whose output leg and diode sit at different drain voltages.
   The mirror is now 2 um long.

Skew between a PFD output and its complement
   The complement's transmission gate was faster than the inverter path, which made the up pulse 53 ps narrower than the down pulse at tt.
   A minimum-size gate brought the skew to 29 ps.

Weak integral steering switches
   With their sources near 0.8 V, NMOS switches of 0.42 to 1 um left the switched node unsettled within the pulse, which cost 29 ps of offset.
   Both switches are now 2 um wide.

Dummy buffer out of range at the top of the window
   With only a PMOS input pair, the dummy branch could not follow vint at 1.3 V, which cost 63 ps. An NMOS LVT pair in parallel brought it to 30 ps.

Static phase error at ff, three attempts
   The pfdcp bench reads 115.4 ps at ff against the specification's 100 ps, at code 0 with vint at 0.5 V.
   In the 16-sample mismatch run at tt the worst sample reads 157.5 ps, and five samples stop on cosh overflows of the varactor model at the operating point.
   The integral pump leaves a fixed 0.43 fC a cycle (the up side wins), the same at codes 0 and 31, so the error is largest where Ii is smallest.

   1. Half-size dummy switches beside the steering switches, to cancel their channel charge, gave 103 ps at ff (a scratch run).
   2. LVT up switches gave 134 ps at ff.
   3. Ii = Ip/5 into Ci = 2 pF, which keeps Ii/Ci and so the loop's zero, gave 55.6 ps at ff and 45.6 ps at ss (signoff sim), but 129.2 ps at the worst of 16 mismatch samples at tt.
      Its bench, with the VCO's own varactors on both control nodes, also stopped on cosh overflows of the varactor model during the operating point, so nominal tt and eight samples gave no figure.

   The first cut was kept at the time, and both rows stayed open.
   The rework below met both rows. Ii = Ip/4 into 7.5 pF, an up source matched to the down source at the output voltage by a replica branch and amplifier, transmission-gate steering switches and a 250 ps reset pulse give 31.1, 48.2 and 66.2 ps at tt, ss and ff, and 58.8 ps at the worst of 16 samples, with every sample giving a figure (pfdcp, signoff sim).
   The plan's 50 ps target is still missed at ff, at code 0 and the low tap, where a fixed +0.55 fC a cycle remains.
   Three attempts on the up gate's NMOS half gave 71 ps (w=2), 66 ps (w=1, kept) and 52 ps (w=0.5, which raised the PFD's share of the mismatch run).

Reset pulse shortened to 250 ps with single switches
   The error rose to 41 to 61 ps at the ends of the window, from a DC up deficit of 11% at the ss high tap and a 30 to 54 mV offset of the dummy buffer.
   The up source is now set by a replica branch and amplifier (currents within 0.1% in DC), and the steering switches are transmission gates.

Wider single steering switches
   Switches of w=6 read 110 ps at ss and 0.5 V, from the buffer's offset times the switched node's charge. They were reverted.

Replica node used as the dummy branch
   Switch charge kicked the amplifier's control node through the Miller capacitance. The node got 1 pF, and the up source was halved in width so that its source node recovers faster.

Standard PMOS in the up gate
   The standard-threshold half was barely on in the middle of the window and gave 35 ps rms in the mismatch run. It is now an LVT device.

Mismatch run dominated by the PFD
   With each device group varied alone (benches/mismatch_budget.py, tt, code 0), the first cut's worst sample came from the PFD and its drivers (147 ps) and the steering switches (82 ps), not from the mirrors (21 ps).
   The switches were fixed by the transmission gates (24 ps). The PFD still dominates the reworked pump (69 ps alone, 20.8 ps sigma) and has not been resized.

Mismatch spread of the static phase error, three attempts
   The 16-sample mismatch run of the pfdcp bench reads 17.2 to 58.0 ps at tt, 11.8 ps rms about a mean of 36.1 ps, against an aim of 8 ps rms.
   With each part of the PFD varied alone (benches/mismatch_budget.py, tt, code 0, 8 samples) the drivers' own transistors shift the error by 18.8 ps rms, the flip-flops by 8.2 ps and the inverters by 1.4 ps.
   Nearly all of the drivers' share is at the bottom of the window (vint at 0.5 V), and the two transmission gates alone move that point from -43 to +36 ps.
   That point follows the time between up and upb. With the mismatch quieted, 1 fF on the up driver's first stage delays up by 8 ps and moves the point by -13 ps and the middle of the window by 0.1 ps. 1 fF after the up gate delays upb by 13 ps and moves the point by +17 ps and the middle by 7 ps.
   In the mismatch run the skew of up against dn spreads by 8.5 ps rms and that of upb against dnb by 13.5 ps rms.
   Resizing the drivers also changes their edges, and it moved the point by up to 200 ps, more than its skews explain.

   1. First stages and gates twice as wide and output stages four times as wide gave 104.5 ps at tt, over the specification's 100 ps, at code 0 and 0.5 V. The drivers alone shifted the error by 10.9 ps rms (budget, 8 samples).
   2. Both gates at 1.5/0.5 um (NMOS) and 4/0.5 um (PMOS) with first stages twice as wide brought the skews within 5 ps at tt, but gave 186.8 ps of static error at code 0 and 0.5 V. It got no mismatch run.
   3. First stages and gates three times as wide, with the up gate's PMOS still the wider, gave 26.3 ps at tt, and 12.7 ps rms and 65.7 ps at the worst of 15 samples. Sample 14 stopped on a cosh overflow of the varactor model at the operating point.

   Equal 0.42 um gates, which make the two drivers alike, read 25.3, 58.9 and 59.3 ps at tt, ss and ff, and 14.3 ps rms over 15 samples with one cosh overflow.
   The drivers are kept as they were, and the spread is open. The next step is on the pump side or in a complement that does not follow its own path, for example with cross-coupled inverters between up and upb.
   (signoff sim pfdcp on the extracted core, and mismatch_budget.py on the schematic core with its none group for the two delays, working trees of 5923983, 23 December. The kept drivers' figures are those of b075721.)

PFD powering up with a flip-flop set
   A loop run at another ratio than CI's stopped after its bias run with up high, because the PFD's flip-flops had only their own reset and the supply ramp chose their state (Design review, V24).
   The first gate after the reset nand is now a nand with en_pump, so both flip-flops are held reset while the pumps are off and the reset pulse keeps its path. The event model's PFD is held the same way.
   At ss the bias run still ended with dn high at N = 16, 18 and 20, because the divider, held still with the ring off, gives fdiv a late edge after en_pump rises at 0.4 us. The bias run therefore keeps its one reference edge that clears a set down flip-flop. make pfdstart prints the PFD's state at the end of the bias run and after that edge at every ratio and corner (every start ended with up and dn low, and dn was first high at ss only, signoff sim of each run, 25 December).

Operating point overflow in a new mismatch draw
   With the merged netlist, pfdcp's mismatch sample 5 at tt printed "out of range for cosh" from a core varactor's charge expression during gmin stepping, and signoff took the sample as void. The merge had changed the order in which every device draws its mismatch, so each sample was a new draw.
   In DC a varactor's inner node hangs on its gate resistance alone, and a Newton step threw it over 100 V away. The operating points of all 14 transients of every sample were run alone at tt, ss and ff (ngspice outside signoff, 25 December). With noopiter, as committed, tt sample 5 overflowed. A plain first Newton pass cured it but overflowed at ff sample 2. Node sets of 0.9 V on the six merged varactors' inner nodes, written by the merge into the core's subcircuit, cleared all 51 samples but one at ss (1.71 V), and node sets at the corner's vdd/2 cleared the 49 samples that the trial reached. The core now carries the latter, and pfdcp then gave every sample at tt, ss and ff (signoff sim pfdcp with its samples at each corner, and the CI run of 33bd3f6 at tt, 25 December).

Static phase error at ff over the limit in a mismatch draw
   signoff's mismatch row runs its 16 samples at tt. On the merged netlist's draw they read 20.7 to 74.6 ps at tt (36.6 ps mean, 14.7 ps rms), and a run of the same samples at ss read 20.9 to 69.0 ps. At ff two of the 16 samples read 107.96 and 107.59 ps (23.1 to 108.0 ps, 56.6 ps mean, 25.1 ps rms) against the specification's 100 ps (signoff sim pfdcp with its samples at each corner, 25 December). The draw before the merge had read 58.1 ps at worst at tt, and had not been run at ss or ff.
   The two worst samples show neither the largest pump mismatch nor the largest PFD skew of the run, so the cause is not found. The nominal ff figure is 64.3 ps, already over the plan's 50 ps target. The item stays in the pending list. pump_prop's replica control, which the second fractional part brings, is the first step.

Calibration taps too slow with the larger Ci
   A 7.5 pF Ci switched from the low tap onto the high tap's 1.8 pF of decoupling left vint 0.44 V short after the 80 ns wait.
   pump_int now switches in a 2.9 kOhm ladder of its own while cal_force is high, so vint settles within 1 mV in 70, 54 and 41 ns at ss, tt and ff (taps bench). The first version of that ladder pulled the bias taps by 360 mV when off, and its gates now sit on the taps.

Integral pump's replica loop rings after the first pulses
   The model's pump fit sees about 7 fC a cycle of ringing with a period of about 10.5 reference cycles and a slow decay, so the fixed charge is taken from a damped-cosine fit over 20 cycles.
   With the pumps idle at tt, trim 10 and vint at 0.65 to 0.9 V, the loop sustains a 7.6 MHz oscillation (0.11 V pp on its control node, 0.28 V pp on the replica node), seen on the pump of 269be5f with a 0.2 ns step and with gear integration. Its control node also takes about 0.4 us to settle after en_pump.
   The loop locks through it at every corner. The amplifier's compensation has not been revisited, and the oscillation has not been checked on the current pump.

Static phase error at ff, 1.71 V and 125 C
   At this crossing the pfdcp bench reads 1308 ps, against 100 ps. The integral node takes a standing 7 fC a cycle (about 0.35 uA) at every offset, trim code and window point.
   Standard-threshold PMOS halves in the up steering gate left it at 1288 ps, so the leak was elsewhere.
   The switched tap ladder floated while cal_force was low. Its off 240 um top switch leaked 0.6 uA into it, the ladder rose to 1.6 V, and the PMOS halves of the three off cal switches passed about 0.35 uA into vint (a DC operating point of pump_int alone).
   A small NMOS now holds the ladder at VSS while cal_force is low, and the top switch is an HVT device (21 nA off at ff and 125 C), widened from 240 to 300 um to keep its 8 Ohm, because a standard one would leak 20 uA with the whole supply across it.
   The crossing then reads 61.8 ps, and tt, ss, ff and the worst of 16 samples read 31.1, 30.4, 66.2 and 58.9 ps (pfdcp, signoff sim). With cal_force low the bias taps now sit 1.5 to 2.4 mV lower and vcm 2.3 mV lower, because the floating ladder had been lifting them through the off tap gates.

Bias pulled by the calibration switch in the pump bench
   With cal_force high through the operating point, the held vint tied vtap_lo to the bench's hold voltage and pulled the whole ladder, so icp read 29.8 uA and drifted.
   The bias block was not at fault. A pump bench must hold cal_force low through the operating point.

Thin phase margin at ss
   The bandwidth bench read 52.51 degrees at ss after trim (commit c334de0, extracted core), against the plan's 60 and the specification's 50.
   At ss the fit gives Rp = 47.8 kOhm and 0.62 pF of Cp beside 0.18 pF of varactor wells on vprop, so the Rp*Cp pole sat at 4.2 MHz, only 2.5 times the 1.67 MHz crossing, and cost 21.7 degrees.
   The zero was already at fc/5.6 and gave 80 degrees, and the half-period sampling and the PFD's delay took 6.3, so the pole was the term to move.
   Cp had been sized for about 90 fF of wells, half of what the fit finds, and the MIM's spread at ss lifts Cp by another 12%.

   Cp was cut from 0.51 to 0.30 pF, which puts the pole at 6.3 MHz at ss, 7.7 MHz at tt and 9.7 MHz at ff.
   The bandwidth bench then reads 60.28, 58.95 and 59.60 degrees at tt, ss and ff, with 1.52 to 1.70 MHz after trim, and the four crossings read as in the table below (commit 820ac3c, extracted core).
   The loop bench's figures move as the smaller Cp lets more of each cycle's charge through to the ring. The spur reads -55.87, -60.78 and -49.98 dBc at tt, ss and ff against -57.86, -63.42 and -53.29 dBc in the CI run on commit 2b79412, and the TIE 9.43, 3.88 and 14.54 ps against 6.93, 3.63 and 10.02 ps, so ff keeps 5.5 ps of the specification's 20 (signoff sim loop at tt, ss and ff, commit 820ac3c, extracted core).
   Lock, model agreement (14.32, 9.70 and 12.97%), power, static phase error (pfdcp without mismatch samples, 26.33, 29.16 and 64.71 ps) and the model's random jitter at ss (2.82 ps) stay inside their limits.
   make margins runs the bandwidth bench at the crossings and gives (commit 820ac3c, extracted core):

   ================  ======================  ===================
   Crossing          Bandwidth (MHz)         Least margin (deg)
   ================  ======================  ===================
   ss_cold           1.435 to 1.575          58.32
   ff_hot_low        1.523 to 1.633          61.09
   ss_low_passives   1.507 to 1.657          57.73
   ff_high_passives  1.524 to 1.617          59.24
   ================  ======================  ===================

   With the fault's halved DAC mirror applied to the same commit in a scratch copy, the bench reads 0.825 MHz at tt, so the bandwidth row still fails under it.

Loop bring-up
-------------

Behavioural oscillator that did not run
   The first stand-in for the oscillator integrated its frequency into a 1 nF node through 1 nS, so its phase moved a billionth of a cycle per cycle.
   The integrator is now 1 mS into 1 pF, which counts cycles directly.

Varactor overflow left in the loop bench's operating point
   Each closed-loop run logged one "out of range for cosh" from the varactor model while ngspice searched the operating point, then recovered and ran.
   The line went to ngspice's error stream, which the loop bench did not read. Gmin stepping overshoots at the NAND stage's proportional varactor, and extra node sets, noopiter, rshunt and .optran did not help.
   The loop decks now skip the operating point. A cold bias run from 0 V (uic, 2 ns step) gives every node's value, and the loop decks start from them with .ic and uic. The loop script fails on any error line on either stream.
   The model's fits start the same way, because the cal switches and varactors overflow there too.

Stale PFD state at the start of the loop
   The first down pulse lasted 3.35 ns where 1.35 ns was meant, so the run was a frequency step, not a phase step.
   The kit flip-flops' own nodes were left out of the start state, so the down flip-flop came up set and the PFD read the 1.5 ns lag as an 18.5 ns lead. Every kit cell node is now set from the bias run.

Loop error growing after en_pump
   With the PFD state fixed, the error still grew from 1.33 to 1.47 ns over the first four cycles.
   The integral pump's up source was off in the bias run, so the first up pulses found its replica loop unsettled. The bias run now enables the pumps, the loop is closed by a reference phase step after the ring has settled, and the open passes start from a bias state whose pumps were never enabled, so that turning them off does not lift vint.

Model against the transistor loop at tt, three attempts
   The loop bench's model_error_pct read 21.86% at tt against the specification's 20% (9.74% at ss and 10.96% at ff), with a 1.5 ns phase step.
   After the step the transistor loop undershoots further than the model (-585 ps against -156 ps with the divider lagging), and vint ends 14 mV below its value at the step.

   1. Open passes with the pumps switched off from an enabled state, the model started with the ring's measured frequency offset: 22.08, 14.91 and 14.28% at tt, ss and ff.
   2. Open passes from a state whose pumps were never enabled, the divider lagging after the step: 30.97, 14.61 and 18.62%.
   3. The same with the divider leading after the step, which the design keeps: 21.86, 9.74 and 10.96%.

   After the calibration ladder was held at VSS (see the pumps above), the CI run reads 22.41, 9.66 and 8.71%.

   The cause is not found. The integral pump's replica-loop oscillation, which modulates the up current, and the fitted static offset (+81 ps at tt against a locked mean of -33 ps) are the first suspects. The row stayed in the pending list until the replica loop got its margin (Integral pump's replica loop without margin), and the tail that remained is the next entry.

Model's slow tail after the phase step
   On commit 2b79412 the loop bench's model_error_pct read 13.67, 9.59 and 13.31% at tt, ss and ff. At tt the transistors peaked at +260 ps after the 1.5 ns step and stayed near -38 ps from 0.8 us, while the model peaked at +360 ps and still read +100 ps at 1.0 us.
   The integral path's constants were not the cause. Measured on the tt loop run's waveforms and on small runs built from the fit's circuits, they differ from the parameter set by about 10% or less:

   - Ci with the ring running at band 14 reads 8.11 to 8.15 pF from 0.78 to 1.0 V, against 8.21 pF fitted with the ring off.
   - vint moves 2.53 uV a cycle for each picosecond of phase error in the loop run, against the 2.29 uV of Ii/Ci at trim 13.
   - Ki at the locked vint (0.76 to 0.79 V) reads 194 MHz/V on eleven points of band 14 and 202 MHz/V between the loop run's two open passes, against 176 MHz/V from the quadratic through the three taps, which misses the varactor's flat lower half.

   The tail came from the ring. After en_vco it creeps by a few tenths of a percent with a time constant of 0.3 to 0.7 us at tt, and the loop bench closes the loop 0.11 us after en_vco. In the tt run the ring's frequency less the model's f(vint, vprop) rose from 2.6 to 6.2 MHz over the first microsecond and then held. The loop follows the creep on vint, which pulls the phase down after the overshoot, while the model's ring was taken as settled.
   The fit now reads the creep (its share of the final frequency at en_vco and its time constant) from 600 ns ring runs at bands 0, 12 and 32, and interpolates between them. The event model multiplies the ring's frequency by the creep still to come, and the loop bench starts the model with the ring's own age at the step and a start vint that allows for the creep. The settling time of the ring's fast start is read with the creep divided out.

   1. The creep in the model, the settling time read as before: 4.81, 46.3 and 4.81% at tt, ss and ff (commit 024209d). At ss the 98 ns settling time gave the model's fast start a time constant of 18.6 ns, which still lacked 0.75% of the frequency at the step.
   2. The settling time read with the creep divided out (6.3, 8.1 and 5.2 ns at tt, ss and ff, where 62, 98 and 5.2 ns had been read): 3.27, 3.97 and 4.81% (parameter sets of commit b192b49). The model's cold start at ss now trims to code 20 where it chose 17.

   (signoff sim loop at each corner, extracted, 23 December; the model from the committed parameter sets of make params.)
   At tt with N = 16 and 18 (make modelcheck, the same parameter sets) the model reads 5.13 and 2.51%.
   With the 0.30 pF Cp of the thin-margin fix and the sets refitted on it (commit a1d4c27), make lock reads 2.95% at N = 20 and make modelcheck 6.41 and 4.78% at N = 16 and 18.
   The fitted static offset is unchanged. With the PFD aligned and vint held, the integral pump's fixed charge a cycle settles at +278 aC at trim 13 and 0.758 V (-14.8 ps), +225 aC at trim 0 and 0.758 V (-30 ps) and -165 aC at trim 13 on the middle tap (+8.8 ps), against the +14.6 aC (-1.95 ps) that the fit reads at trim 0 on the middle tap (41- and 61-cycle runs at tt). It moves with vint and the code more than one offset scaled by Ii can follow, and with the creep in the model a -15 ps offset put the tt figure up, from 4.65 to 4.98% in the model recomputed on the tt run with band 14's creep.
   Open: the offset as a function of vint and code, and Ki from more than three points of vint. A quartic through the taps and their midpoints comes within 2% of the eleven-point slope, and the tt figure of the first attempt, recomputed with Ki 10% higher, falls from 4.49 to 3.51%. At ss the ring also slows by about 0.15% over the 2 us after its creep, which the 600 ns runs do not see, and the loop follows it with vint rising and a positive phase error. The two added ring runs cost about 90 s to the fit's CPU at tt (398 to 487 s).


Loop closed on a creeping ring
   The loop bench closes the loop about 0.1 us after en_vco, while the ring still creeps, and the model follows it with a creep fitted from 600 ns runs, which is ill-conditioned where the time constant passes the run (Design review, V31).
   The first measurement of a loop that closes on a settled ring: the loop bench's deck at tt (band 14, vint 0.788 V, pumps off, 20 ps step) ran the ring 0.37% slow 20 ns after en_vco, 0.21% at 220 ns, 0.09% at 420 ns and 0.035% at 620 ns, and its frequency moved by less than 0.01% over 200 ns from 840 ns on. The 1.6 us run took 945 CPU-s and 84,882 time points beside six other runs, so a settle run to 1.1 us would cost about 650 s at tt, against about 400 s for the fit's two creep runs with their bias runs (bands 0 and 12, 600 ns at 40 ps, the fit of 25 December at tt). The runs of the two attempts, a settled ring against creep runs long enough to see the time constant, at both signs of step at tt, ss and ff, are not yet made (ngspice outside signoff on the merged core, 25 December).

Drawn core
----------

Band 0 lost to the drawn core's wiring
   The first drawing ran band 0 at ss at 861 MHz extracted, 0.46 of the bare schematic, because each ring node carried 140 to 160 fF of wiring against the 26 fF estimated.
   The ring nodes now cross between stages on one channel, the drive is 1.38 times the first cut and the varactors have 18 and 6 fingers. Band 0 at ss reads 1163 MHz and the smallest overlap 2.14% (vco_core and vco benches, extracted).

Extracted core five times slower to simulate
   Magic writes every varactor finger as its own instance, and the kit's varactor is a nonlinear charge expression. The vco bench took 815 s at tt against 142 s on the schematic.
   The simulated netlist is now Magic's extraction with equal parallel fingers merged into m (picklock/extraction.py), which gives the same ring period to seven digits in a third of the CPU.

Static phase error at ff on the drawn core
   The pfdcp bench fails at ff with a cosh overflow of the varactor model in its operating point, because the core's inner nets float with every port on the ring node.
   Holding vint and vprop with .ic in place of the node set ran, but read 4654 ps, so it was not kept.
   With the extraction's parallel fingers merged into m the operating point converges with the node set as before, and ff reads 66.3 ps (signoff sim pfdcp at ff with no mismatch samples, extracted, 22 December), the same as the schematic's 66.2 ps.

Merged fingers moving as one finger in a mismatch run
   The extraction's merged instances carried m alone. The kit scales each device's mismatch by its own count parameter (mult for transistors and resistors, mf for MIM capacitors), which ngspice's m leaves at 1, so a merged instance of k fingers moved as one finger would, by the square root of k too much.
   Every merged transistor, resistor and MIM capacitor now carries its count twice, as m and as the kit's parameter, and the merge takes transistor fingers in either order of source and drain with each junction summed on its node (407 kit devices in 83 instances, 57 of them transistors). The decoupling and the bias block's vcm capacitors are one counted instance each. The vco bench on the merged netlist reads within 0.03% of Magic's unmerged netlist in every frequency, tuning, overlap, power and tap figure at tt, ss and ff. Kp differs by up to 0.44% at ss (band 56, 10.295 against 10.25 MHz/V), a difference of 9 kHz over the 0.2 V step about vcm (signoff sim vco, 25 December).

Varactor count that the extraction check does not read
   The kit's varactor has no count for its mismatch alone: vm scales its mismatch and also multiplies its charge and gate resistance. By the kit's model text a merged varactor written with vm in place of m, with the two terminal capacitors that vm leaves alone added for the other fingers, is the same circuit, but signoff's extraction check reads a varactor's size from w and m, and failed the vco bench ("W=90 in the schematic and W=5 in the layout").
   Unmerged, the 72 varactor fingers took the vco bench from 262 to 1131 CPU-s at tt (signoff sim side by side, 25 December). The merged varactors keep m, and so move in a mismatch run as one finger each. They load vint and vprop in pfdcp, whose row reads the static phase error, and the ring in the loop runs, which have no mismatch. pfdcp's 16 mismatch samples at tt with the varactors left one instance a finger read 20.67 to 74.45 ps (36.64 ps mean, 14.68 ps rms), against 20.68 to 74.57 ps with them merged (signoff sim pfdcp on a copy of the merged netlist, 25 December), so the row does not move. The item is a tool row in the pending list, with that run as the check that stands in.

Spur bench start
   1. The first start was 547 ppm off after the open passes, and TIE read 86.9 ps at tt. Settling runs now continue from one another's last point.
   2. Each restart kicked vint by about 8 mV and vprop by 12 mV through the varactor's charge model. The kick is measured and undone, which gave 19.5 ps at tt on the circuits before the drawn core.
   On the drawn core the settling runs leave the ring +39.9 ppm (tt) and +91.6 ppm (ff) off after 10 runs, so those corners give no figure. ss reads -67.24 dBc and 5.81 ps.
   3. Sixteen runs in place of ten: the error fell by about 0.7 a run at first and then stalled, +27.9 ppm at tt after 16 runs and +71.0 ppm at ff after 12. Each resumed run placed the reference at the fitted offset, which threw away the phase error that the loop's integral path needs.
   4. Each resumed run now places the reference where the run before would carry on. ff settles in 7 runs (-18.5 ppm) and reads -52.04 dBc and 11.75 ps, with a locked mean error of -51.4 ps. At tt every restart still adds about -6 ps of phase through the remaining kick, the error walks past -110 ps and the ring swings by 100 to 170 ppm, so tt gives no figure. In the CI run on commit aef5cc1 ss no longer settles either (-36.8 ppm after 16 runs, where the offset-placed runs had settled it in 4), and tt ends at -163.3 ppm. The runs are cut back to 10, because 16 settled neither, and that CI run took 208 CPU-minutes against the plan's 200; 10 saves about 9. Open: a single run long enough for the loop to settle by itself, with no restart, would remove the kick at about 300 s of CPU a corner.
   In the CI run on commit 7efadf0, 10 runs left tt at -169.6 ppm and ss at -34.0 ppm, and the whole run took 211.8 CPU-minutes. The runs are cut to 8, one more than ff needs, which saves about 5 CPU-minutes at tt and ss.
   (signoff sim spur at tt and ff, extracted, 22 December; the tuning of the settling is the bench's own, the limits are untouched.)
   5. The restarts are gone. The bench now runs the open passes as the loop bench does, closes the loop with the reference at the fitted static offset ahead of the divider, and lets it run 40 reference cycles before the 20-cycle window, all in one run. The 40 cycles cover the ring's 400 ns climb and four loop time constants. tt reads -53.83 dBc and 9.00 ps (window drift 35.2 ps, 567 s of CPU), ss -65.21 dBc and 6.30 ps (481 s), ff -50.96 dBc and 11.96 ps (628 s). Both rows are met at every corner, at 28 CPU-minutes for the three corners against the plan's 25. The kick of a restart is no longer there to undo, so the snapshot and settling code went with it.
   (signoff sim spur at tt, ss and ff, extracted, 22 December.)
   6. The spur bench cost as much as the loop bench (31.5 against 30.2 CPU-minutes over three corners in the two-core CI run), which put CI over its wall-time budget. It is gone. The loop run goes on for 20 reference cycles past the model's count and measures the spur and TIE there, while the loop's own figures stay on the model's count. tt reads -57.67 dBc and 7.32 ps (window drift 8.03 ps, 533 s of CPU for the closed run), ss -63.34 dBc and 3.57 ps (622 s), ff -52.99 dBc and 11.55 ps (522 s). The loop bench took 653, 705 and 633 s of CPU at tt, ss and ff, 33.2 CPU-minutes for the three corners, on a machine shared with other runs, and every figure that the loop bench printed before reads as in the CI run on commit cbfe2d9.
   (signoff sim loop at tt, ss and ff, extracted, 23 December.)

Spur step study
   The first studies reran the spur bench's own run. From a start that had settled at 20 ps the finer steps measured a relock, because the ring ran about 0.47% slower at 10 and 5 ps. On the single closed spur run at tt (commit 3ed0e59) TIE read 9.00, 5.85 and 5.96 ps and the spur -53.83, -52.59 and -55.19 dBc at 20, 10 and 5 ps, so the study chose 5 ps, which the bench did not take.
   The window is now the last 20 cycles of the loop run, and make spursteps runs the whole tt loop run again at 5 ps from the preset that the loop bench saved, against the bench's own 20 ps window (extracted, 23 December). At 20 and 5 ps TIE reads 7.32 and 3.61 ps, the spur -57.67 and -58.78 dBc and the window's mean phase error -29.01 and -26.42 ps, at 533 and 1630 s of CPU for the closed run. The 20 ps window misses the 5 ps one by 3.7 ps on TIE and 1.1 dB on the spur, so the study chooses 5 ps again. A 10 ps run from the same preset, outside make spursteps, read 5.94 ps and -56.14 dBc at 920 s, 2.3 ps and 2.6 dB from the 5 ps run, so it does not agree either.
   The loop bench stays at 20 ps, because three corners at 5 ps would cost about three times the loop bench's CPU. At tt the 20 ps window reads the larger TIE and a spur 1.1 dB better, and both rows hold by more than 12 ps and 25 dB at either step. Open: the 20 ps step is not confirmed.

Integral pump's replica loop without margin
   The replica loop had -17 to +30 degrees of margin and oscillated at 7.5 MHz, because the amplifier's mirror poles near 20 MHz sat at its crossing. A 3.1 pF Miller capacitor with 10 kOhm in series now gives at least 69 degrees. The loop bench's model agreement at tt then read 13.62% on the drawn core.

Verification
------------

Fresh fit against the committed set on another host
   In a CI run on another machine the model bench failed at ff, because its fresh fit differed from the committed set by 2.2e-6 against the bench's relative bound of 1e-6 on every value.
   Only the static offset had moved (-6.580057 ps fresh, -6.580072 ps committed). It is a small difference of two large integrated charges, so its last digits follow the host's floating-point paths.
   Each fitted value now has a tolerance set by what it moves: 0.05 ps on the offset, 10 ns and 2 ns on the ring's and the taps' settling times, which are read at the first sample past a threshold, and 1e-4 relative on every other value. The bench prints the largest difference as a share of its tolerance (committed_set_difference_share), and the other host's offset reads 3e-4 of its tolerance.

Fault on a model row over its time
   The fault on the bandwidth row reran the whole model bench at every corner, about 28 minutes a corner on a loaded machine, and signoff stopped it at 60 minutes.
   Bandwidth and margin now come from the bandwidth bench, which fits only the bands that the search can visit, the pumps, the filter and the PFD, and runs the RTL's search and trim on that fit. It took 283 to 331 s of CPU a corner, and with the fault's halved DAC mirror it reads 0.832 MHz at tt against the specification's 1.0 MHz (signoff sim bandwidth at tt, ss and ff, extracted, 23 December, on a machine shared with four other runs).

pfdcp bench step at ff
   With a 10 ps cap and ngspice's default truncation tolerance the pfdcp bench read 66.3 ps at ff, where a run capped at 5 ps read 64.0 ps, and the up/down mismatch read 5.1% against 3.6%. The PFD's edges at ff were under-resolved, and 70% of each run went to the quiet tail of the cycle.
   The bench now takes its steps from a truncation tolerance of 0.1 under a 200 ps cap. tt, ss and ff read 26.1, 28.5 and 64.2 ps and the worst of 16 samples 58.0 ps, at 30 to 41 s of CPU a run against 84 to 109 s (signoff sim pfdcp, extracted, 23 December).

Startup run too short for a final frequency
   The startup bench ran 320 ns after en_vco and took the last five cycles as the final frequency. At 320 ns the ring still rose by 0.03 to 0.09% in 40 ns at every corner, while iai recovered from the 2 mV dip of the ring's start, so settle_ns followed the run's length. Cut to 150 ns, the same run would have read 9.2 ns at tt in place of 45.4 ns.
   The run now goes on in 20 ns pieces until, at three stops in a row, the mean frequency of the last 40 ns is within 0.025% of the 40 ns before, and startup_post fails a record that does not hold. tt, ss and ff read 114.8, 163.8 and 6.25 ns, ending 540, 640 and 380 ns after en_vco (signoff sim startup, extracted, 23 December). The sequencer's 320 ns wait still covers ss, by 156 ns.

Continuous integration over its two-core budget
   Held to two cores on a clean clone, .ci/run exited with 0 on commit a803392 after 119 min 25 s and 230.3 CPU-minutes, and on commit e6e2312 after 118 min 37 s and 225.3 CPU-minutes (24 December). The plan allows 90 minutes, and the first run came within a minute of CI's own limit of 120.

   The cause is the benches' CPU, 228.0 CPU-minutes by make cpu in the run of a803392. fracdiv took 56.4 of them where the plan had budgeted about 15, because it evaluates the ring's and the chain's devices at 50 points a ring period over about 2,600 ring periods a corner. A 300-period piece of its fastest run cost the same with the chain held as with it counting (118.4 s against 113.7 s of CPU at tt, ngspice outside signoff, 24 December).

   The benches that did not change took 16 to 49% more CPU in that run than in the eight-core run of commit 969a51f (loop 38.7 against 33.3, model 44.1 against 37.7, fracdiv 56.4 against 46.4, vco 11.2 against 7.5 CPU-minutes), so the two-core run did not run at a lower rate than the eight-core one, as the runs of f4c03c6 had. In the run of e6e2312 the logic bench with its two faults took 3.7 CPU-minutes against 9.9, the flow 5.0 against 8.6 and the bandwidth bench with its fault 22.1 against 26.7. fracdiv took 61.7 against 56.4 over the same time points and pfdcp 14.3 against 11.6 with unchanged decks, so this host's spread from run to run swallowed the savings.

   The fix being taken runs the fractional divider's modulus sequence without the ring. Short runs of the loaded ring with the chain held read the tap's period and duty cycle, and a kit clock inverter driven at 0.95 of that period clocks the chain through the sweep, the crossings and the start runs. Only the modulator's own cycles stay on the ring, because the tap's edge and the chain's load on it move the delay to the rise of fdiv. The integer divider bench is driven the same way (items 15 and 16). The other savings taken, and the trials that were not, are listed below.

   .. list-table::
      :header-rows: 1
      :widths: 34 22 32 12

      * - Trial
        - CPU saved
        - Figures moved
        - Taken or not
      * - Start-up bench without the held chain
        - 6.4 against 16.1 CPU-minutes
        - not recorded
        - taken before the run of a803392
      * - Bandwidth bench's ring points from shared cold starts
        - the fit's cold starts at tt from 111 to 63 s
        - the same figures
        - taken before the run of a803392
      * - 1\. fracdiv without div8910_tspc, for its input load (tt, outside signoff, 24 December)
        - not measured
        - the operating point failed in gmin and source stepping, and ngspice's transient operating point ran for more than 15 minutes
        - not taken
      * - 2\. fracdiv's slowest run at a twenty-fifth of the period (tt, outside signoff, 24 December)
        - 374.5 against 415.2 s, the two runs beside different loads
        - no miscount either way and the high times within 0.03 of a ring period, but the slowest frequency 443.3 against 441.2 MHz
        - not taken
      * - 3\. Model fit's vco bands one ring a deck (tt, outside signoff, 24 December)
        - 110 against 136 s for the committed fit, beside different loads
        - Kp by up to 10.6%
        - not taken
      * - 4\. KLU in place of Sparse (tt, outside signoff, 24 December)
        - none, 134.0 against 113.7 s on the 300-period piece of fracdiv
        - not recorded
        - not taken
      * - 5\. Only the recorded vectors saved (tt, outside signoff, 24 December)
        - 386.6 against 397.3 s on fracdiv's slowest run
        - the same figures
        - not taken
      * - 6\. Fit's creep runs shortened, fitted to the first 400 ns of the 600 ns runs (tt, outside signoff, 24 December)
        - not measured
        - band 12's time constant from 0.94 to 8 us
        - not taken, the 600 ns runs stay
      * - 7\. Device bypass, ``.options bypass=1`` for every deck (signoff sim or ngspice outside it, 24 December)
        - 68.9 against 92.7 s on a 144 ns piece of fracdiv
        - wrong currents from the bypassed pump devices. The bandwidth bench stopped on Ip at code 16 (95.8 uA up against 745.0 uA down), and one mismatch sample of pfdcp read 581 ps of static phase error.
        - not taken
      * - 8\. Loop bench at a 30 ps step in place of 20 ps (signoff sim or ngspice outside it, 24 December)
        - 77 343 against 107 042 time points
        - the preset's vint from 0.7606 to 0.7449 V, so the ring ran 0.3% off, and the TIE from 4.43 to 7.33 ps peak to peak
        - not taken
      * - 9\. pfdcp without a reset between its transients (signoff sim or ngspice outside it, 24 December)
        - none, side by side 35.0, 45.3 and 44.1 s at tt, ss and ff against 33.9, 36.2 and 39.9 s with the reset
        - the same figures, ff's static phase error by 0.007 ps
        - not taken
      * - 10\. Ring's creep runs in the fit at an 80 ps step, against the committed sets (signoff sim or ngspice outside it, 24 December)
        - not measured
        - band 32's creep at tt by 12% and its time constant by 64%. The creep also moves with the step, band 32's reading 0.00770 at 40 ps, 0.00925 at 20 ps and 0.00986 at 10 ps, so the committed creeps carry a step error of 20 to 30%.
        - not taken
      * - 10\. Ring's creep runs in the fit on the ring alone with its loads, against the committed sets (signoff sim or ngspice outside it, 24 December)
        - half the CPU
        - creeps by up to 51% and time constants by up to 65% over tt, ss and ff
        - not taken
      * - 10\. Ring's creep runs in the fit with the bands started from band 32's cold start, against the committed sets (signoff sim or ngspice outside it, 24 December)
        - not measured
        - band 0's creep at tt by 83%
        - not taken
      * - 11\. Jitter estimate's ring runs at 10 ps in place of 5 ps (signoff sim or ngspice outside it, 24 December)
        - 106 against 161 s at tt
        - rj_rms_ps by 0.9%, and at 20 ps rj_vco_ps by 9.1%
        - not taken
      * - Event model on plain floats summed in numpy's pairwise order, and the settling check correcting only the last 50 phase errors, whose cost grew with the square of the run (signoff sim side by side, 24 December)
        - logic bench from 230 to 81 CPU-s, the model bench's 24 cold starts from 85 to 27 s and the bandwidth bench's search and trim from 64 to 24 s
        - every record the same to the last bit. Python's own sum() was not used, because it compensates its rounding and so changed the last bits of every lock time.
        - taken after the run of a803392
      * - ctrl_dsm alone under a testbench top that writes its modulus at every rising edge, in place of a Python callback each cycle (signoff sim side by side, 24 December)
        - not measured
        - the same figures
        - taken after the run of a803392
      * - Flow with 90% of met1 kept out of global routing, two access points a pin reused by the first detailed route, and one thread, because two threads cost more CPU for the same result (signoff sim back to back, 24 December)
        - from 426 to 236 CPU-s
        - every slack within 0.004 ns
        - taken after the run of a803392
      * - Flow with one access point a pin (signoff sim, 24 December)
        - not measured
        - global routing stopped on DRT-0085 at a full adder
        - not taken
      * - Flow with all of met1 kept out of global routing (signoff sim, 24 December)
        - not measured
        - the worst ref_clk path moved, and the derate read 4.71%
        - not taken
      * - vco bench without the plain Newton pass, which failed at every operating point, and each run ended 0.9 ns plus 5.94 periods of its guess from the start (signoff sim side by side, 24 December)
        - tt from 247 to 207 s, ss from 228 to 204 s, ff from 277 to 239 s
        - the 31 figures unchanged
        - taken after the run of a803392
      * - Divider and fracdiv benches find the ring's period in 12 to 33 ns at 10 or 20 ps in place of 40 ns at 10 ps, because the period only sets the length and step of the main run (signoff sim side by side, 24 December)
        - the divider's period runs at ff from 33 to 17 s
        - the divider's duty by at most 0.01 points, and fracdiv's figures at ss by at most 0.01 of a ring period and 1.4 ps
        - taken after the run of a803392
      * - 12\. fracdiv's fastest run at a thirtieth and a thirty-fifth of the ring period in place of a fiftieth (tt, signoff sim side by side, 24 December)
        - 984 and 1046.5 s against 1143.7 s
        - no miscount and the high times unchanged, but the delay spread 16.42 and 14.27 ps against 12.64. The next part's event model takes that figure.
        - not taken, the step stays
      * - 13\. Core's transistor fingers merged whatever the order of source and drain and whatever their junction sizes, each junction summed on its node, 57 transistors in place of 123. Along with it the decoupling and the bias's vcm gate capacitors became one multiplied device each, the jitter estimate's frozen deck started near the first point's solution (which its deck needed at ff on the merged core, where gmin stepping overflowed a varactor's cosh), the parameter sets were refitted and fracdiv's chain was released from its held state (Fractional divider one period short after a start from the operating point), at tt with signoff sim side by side on 24 December
        - vco bench 118.5 against 176.7 s, loop bench 701 against 838 s
        - The same currents and charges at every bias, because the kit's transistor is symmetric in source and drain and its junctions are linear in area and perimeter (no finger's perimeter lies below its width, where the model would clamp). Every vco figure within 0.04%. The figures that read the run's last picoseconds or the ring's slow creep moved further. The loop's TIE at tt read 8.5 against 4.43 ps (its window drifted 9.1 against 2.2 ps), the start-up's settling 98.2 against 78.8 ns (where the ring's creep of about 0.6% meets the 0.5% band), and band 12's refitted creep moved by 8% at tt and its time constant from 1.0 to 3.2 us at ff, a fit that is ill-conditioned where the time constant passes the 600 ns run.
        - built, not taken
      * - 13\. Two-core .ci/run on a clean clone with the merge (commit 3df6d91, 24 December)
        - 86 min 38 s and 163.1 CPU-minutes (fracdiv 48.6, model 30.2, bandwidth with its fault 17.2, vco 6.4 against 11.3)
        - exited with 2. The loop bench at ff stopped after its bias run with the PFD's up flip-flop set (Design review, V24), so its closed run did not run (586 CPU-s in the run of e6e2312, about 520 s on the merged core at the ratio measured at tt). A whole run would take about 91 minutes.
        - not taken until the PFD is held reset while en_pump is low
      * - 13\. PFD held reset while en_pump is low, the inverter after the reset nand made a nand with en_pump, the event model's PFD held the same way and the parameter sets refitted (signoff sim pfdcp without mismatch samples and signoff sim loop, 24 December)
        - not measured
        - the reset pulse 252.3, 355.2 and 187.7 ps against 248.0, 349.8 and 184.4 at tt, ss and ff. The loop bench started at tt, ss and ff with up and dn low and locked to 6.77, 2.23 and 6.11 ps.
        - built, not taken
      * - 13\. Eight-core .ci/run on a clean clone with the merge and the reset (commit 06ff3ae, 24 December)
        - 35 min 50 s and 170.3 CPU-minutes
        - 4 of 4 faults caught, but exited with 2 on pfdcp. Its mismatch sample 5 at tt gave no value, because a varactor's cosh overflowed in a gmin step of its operating point, the failure that the fingers merged into m had first cured (Static phase error at ff on the drawn core).
        - the merge, the reset and the refitted sets wait until that operating point converges at every sample
      * - 13\. The merge again with the kit's own counts on every merged instance, the PFD's reset, the merged varactors' inner nodes started at mid-rail and the jitter estimate's frozen points started from gmin stepping (Merged fingers moving as one finger in a mismatch run; Operating point overflow in a new mismatch draw; signoff sim of vco, pfdcp with its samples, model and loop at tt, ss and ff, 25 December)
        - the vco bench 205, 199 and 205 CPU-s at tt, ss and ff beside six other runs, against 1454, 1363 and 1643 s for Magic's unmerged netlist beside the same runs
        - every loop and pfdcp row met at tt, ss and ff, the model's agreement 4.52, 1.97 and 5.66% at tt, ss and ff, every pfdcp sample gave a value, and the mismatch run's new draw reads 74.6 ps at worst at tt
        - taken
      * - 13\. pfdcp's operating point started with the core's inner nets at the ring's mean (signoff sim pfdcp at tt with 16 samples, 24 December)
        - not measured
        - all 16 samples at tt gave values and the nominal 26.09 ps was unchanged, but the worst sample read 74.57 ps against 58.1 ps in the run of e6e2312, which is not yet explained. ss and ff were not rerun.
        - not taken
      * - 14\. Model fit's PFD run with a 100 ps largest step in place of 20 ps (the fit's deck at tt from that run, ngspice outside signoff, 24 December)
        - 13.9 against 43.0 s
        - the charge of the later cycles 6e-17 to 2.8e-16 C against -1.3e-17 to 1.4e-17 C, and the PFD's delay 420 against 382 ps
        - not taken, the step stays
      * - 15\. fracdiv's sequence from a kit clock inverter at 0.95 of the ring's period, only the modulator's 16 cycles on the ring, and six start runs (signoff sim fracdiv, 25 December, tt alone, ss and ff beside other runs)
        - 524.6, 499.6 and 559.5 s a corner against about 1,080 s a corner in the two-core run of d63373f
        - the high phases within 0.07 input periods of the formula as before. The delay spread is now read over the modulator's 16 cycles only, 0.81 to 0.98 ps against 6.4 to 21.4 ps over every modulus on the ring before.
        - taken
      * - 16\. Divider bench from the same inverter, the ring in short probes only (signoff sim divider, 25 December)
        - 36 to 51 s a corner against 128 to 139 s, its fault 39.0 s at tt
        - the duty within 0.06 points, the slowest frequency 1 to 1.3% lower because the 24 ns probe sees the ring still creeping, and the fault's miscounts 18 against 17 at tt
        - taken
      * - 17\. Device bypass in fracdiv's inverter decks, which hold no pump and no ring (signoff sim fracdiv at tt, 25 December)
        - 3.2 against 4.8 ms a time step, and 36.6 against 47.7 s on a 200 ns piece
        - the high phases and load gaps within 0.006 input periods. The operating point at ff was spoiled (Device bypass and the operating point at ff), so the forced start runs without it.
        - taken, but not for the forced start
      * - 18\. Coarser steps in the inverter decks: a largest step of a tenth of the period in place of a twenty-fifth, pulse edges of a quarter period, trtol = 20, reltol = 3e-3 (ngspice outside signoff on a 200 ns piece at tt, 25 December)
        - none, 4%, none and 16% fewer time points
        - the step follows the pulse's breakpoints and the chain's own edges, about 44 points a period at the fastest setting and 64 at the slowest
        - the largest step of a tenth taken, as it changes nothing. The looser reltol was not taken.
      * - 19\. Sequencer's delay as four stages of an RC and a threshold in place of event-driven buffers (Logic's delay through event-driven buffers; signoff sim fracdiv, 25 December)
        - the fastest inverter run at tt 61.4 against 106.2 s, the slowest 71.2 against 120.6 s
        - the bits change 2.40 to 2.53 ns after the fall of fdiv, against 3.44 ns. The delay spread on the ring at tt 0.26 against 0.91 ps, the setup margin 330.5 against 331.3 ps.
        - taken
      * - 19\. A smooth source with 48 ps edges in place of the pulse, whose breakpoints cut the step (ngspice outside signoff on fracdiv's tt decks, 25 December)
        - none, the fastest run at tt 69.5 s at a twenty-fifth of the period against 61.4 s for the pulse at a tenth (signoff sim fracdiv)
        - At the slowest setting at a twenty-fifth the inverter's duty cycle wandered from 50.7 to 52.7% from period to period and read 1.45 points off the ring's after the trim. At a fortieth it read 52.2% against 52.17% at a hundredth, at 22% more CPU. With no breakpoint at the clock's start, the stopped start ran at 6.5 points a period after it.
        - not taken
      * - 19\. Device bypass in the run of the modulator's cycles on the ring (ngspice outside signoff on fracdiv's tt deck, 25 December)
        - 100.9 against 110.9 s
        - the delay spread 1.45 against 0.26 ps, the setup margin 326.3 against 330.5 ps
        - not taken
      * - 19\. vntol 1e-4 and abstol 1e-10, or reltol 2e-3, in the inverter runs (ngspice outside signoff on a 150 ns piece of fracdiv's tt deck, 25 December)
        - 5 and 2% fewer Newton iterations
        - not read
        - not taken

   Open: fracdiv took 17.5 CPU-minutes over three corners alone on the machine and 21.9 beside other runs (signoff sim fracdiv at tt, ss and ff on commit 90d93b9, 25 December), against its envelope of 18, and the ring deck of the same run moved from 14.2 to 20.7 CPU-s between two such runs, so this host's load decides which side of the envelope it falls. The merged core with the kit's counts and the PFD's reset are now taken (item 13). The eight-core run of .ci/run on the present state (commit 33bd3f6, 25 December) exited with 0 after 53 min 25 s and 334.6 CPU-minutes, on a machine that ran the same decks at about half the speed of the day's earlier runs (fracdiv 52.4 CPU-minutes), and its two-core run is not measured. What the fractional benches of the next part need beyond the budget is still to be found, the loop's closed run being the largest share.

Logic
-----

Modulator's accumulators over the divider period
   In the stock flow the first accumulator of ctrl_dsm, one 16-bit ripple add of its residue, F and the dither bit, took 7.6 ns at the slow Liberty corner against the 5.5 ns divider period, a setup slack of -3.98 ns (signoff sim flow, 23 December).
   Each accumulator now adds in four 4-bit slices with a registered carry between them. Slice j runs j cycles behind slice 0 and every stage reads the one before through its registered residue, so the slices stay aligned and the output is the same MASH 1-1-1 sequence three cycles later. F is held back from the upper slices for their first cycles after a start.
   That left 0.031 ns, on the path from the LFSR's top bit through the dither gate into the first slice. The dither bit is now registered a cycle ahead, and the seed's top bit is clear so that this flop resets low. The divider clock's worst setup slack at the slow corner is 0.126 ns, on the modulus outputs (signoff sim flow, 23 December).

Logic bench stopped by a second ReadOnly
   In the CI run of commit 187a5b3 on eight cores the fault on the band search did not count as caught, because the logic bench stopped with an error instead of reporting failures. A fractional cold start had ended a reference period at the pause where the modulus was read, with no edge left to play, so the next period awaited cocotb's ReadOnly phase while still in it.
   The closed loop now enters ReadOnly only once a simulated instant. With the band-search fault applied to a copy, the bench reports 22 failures of 36 cases, and without it 0 failures and the same three listed misses (python -m picklock.logic_bench, 24 December).

Modulus against a quarter of the timed divider period
   The divider latches the modulus a quarter of its cycle after the falling edge of fdiv at the earliest. Timed as a quarter of the 5.5 ns divider period from the falling edge at the port, the modulus outputs missed by 1.51 ns at the slow corner, of which 1.35 ns is the logic's clock tree and 1.11 ns the output register's clock-to-output time.
   The budget is now a quarter of the shortest fdiv cycle in fractional mode, the fastest VCO setting (1932 MHz at ff) over the smallest modulus, 13, counted from the slow corner's mean clock arrival at the registers. The divider's latch must therefore come at least the logic's clock-tree delay after that quarter cycle.
