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

   The design keeps the first cut, which the closed loop was verified with at every corner, and both rows stay open.
   The next step is larger mirror areas in both pumps together with the Ii = Ip/5 change, and a bench operating point that the varactor model survives.

Bias pulled by the calibration switch in the pump bench
   With cal_force high through the operating point, the held vint tied vtap_lo to the bench's hold voltage and pulled the whole ladder, so icp read 29.8 uA and drifted.
   The bias block was not at fault. A pump bench must hold cal_force low through the operating point.

Loop bring-up
-------------

Behavioural oscillator that did not run
   The first stand-in for the oscillator integrated its frequency into a 1 nF node through 1 nS, so its phase moved a billionth of a cycle per cycle.
   The integrator is now 1 mS into 1 pF, which counts cycles directly.

Varactor overflow left in the loop bench's operating point
   Each closed-loop run logs one "out of range for cosh" from the varactor model while ngspice searches the operating point, then recovers and runs.
   The line goes to ngspice's error stream, which the loop bench does not read, so the bench does not refuse it. This is still open.
