.subckt div_mmd vdd vss clock frac_en mod0 mod1 mod2 mod3 mod4 fdiv_frac

* 2/3 CELLS
xcell0 vdd vss clock end1 p0 stop fo0 end0 div23_tspc
xcell1 vdd vss fo0 end2 p1 stop fo1 end1 div23_tspc
xcell2 vdd vss fo1 modin2 p2 stop fo2 end2 div23_tspc
xcell3 vdd vss clock3 vdd p3 stop3 fo3 end3 div23_tspc

* HOLDS
* Every cell is held in integer mode, and the last one also while the extension leaves it out.
xstop frac_en vss vss vdd vdd stop sky130_fd_sc_hd__inv_1
xstop3 frac_en p4 vss vss vdd vdd stop3 sky130_fd_sc_hd__nand2_1

* EXTENSION
* With p4 low the third cell sees modin high every cycle, which gives 8 to 15, and the last
* cell's clock is held low. p4 changes at the load point, where fo2 is low, so the last cell
* stops and restarts on a whole clock pulse.
xgate fo2 p4 vss vss vdd vdd clock3 sky130_fd_sc_hd__and2_1
xextend end3 p4 vss vss vdd vdd modin2 sky130_fd_sc_hd__or2b_1

* MODULUS LATCH
* The load point is the rise of end2, once a cycle in both ranges. The bits taken there set the
* period that starts there, and the first cell reads its bit four input periods later. The logic
* changes mod[4:0] on the fall of fdiv, which comes at least 6.78 input periods before the next
* load (fracdiv, every corner), because fdiv rises one input period after the load point and falls
* at least 8 before the next rise. At 1.93 GHz the logic's clock tree and clock-to-output have
* about 3 ns, the flow's constraint on the modulus outputs.
xload end2 vss vss vdd vdd load sky130_fd_sc_hd__clkbuf_1
xlatch0 load mod0 vss vss vdd vdd p0 sky130_fd_sc_hd__dfxtp_1
xlatch1 load mod1 vss vss vdd vdd p1 sky130_fd_sc_hd__dfxtp_1
xlatch2 load mod2 vss vss vdd vdd p2 sky130_fd_sc_hd__dfxtp_1
xlatch3 load mod3 vss vss vdd vdd p3 sky130_fd_sc_hd__dfxtp_1
xlatch4 load mod4 vss vss vdd vdd p4 sky130_fd_sc_hd__dfxtp_1

* RETIMED RISE
* end2 settles three cell delays after a clock edge and is taken on the next one, so the rise of
* fdiv_frac lies one clock-to-output after an input edge at every modulus. At 1.19 GHz (ss) the
* three cells and the setup share one 841 ps input period; fracdiv reads end2 224 to 385 ps
* ahead of the edge and a 6 to 23 ps spread of the rise over its sequence.
xretime clock end2 vss vss vdd vdd start sky130_fd_sc_hd__dfxtp_1

* OUTPUT LATCH
* fdiv_frac is set by the retimed end2 and held while the last active cell's modout is high:
* end3 from 16 to 31, which falls 4 + 4*p2 + 2*p1 + p0 input periods after the retimed rise, and
* end2 below 16, which falls 4 + 2*p1 + p0 after it. end3 rises four input periods before the load,
* while fdiv_frac is still low, so it cannot set the latch.
xkeep end3 p4 end2 vss vss vdd vdd keep sky130_fd_sc_hd__a21o_1
xhold fdiv_frac keep start vss vss vdd vdd fdiv_frac sky130_fd_sc_hd__a21o_1

* WIRE LOADS
* The cells sit in a row about 30 um long beside the latch, metal 2 at about 0.08 fF/um.
cclock clock vss 2f
cfo0 fo0 vss 1f
cfo1 fo1 vss 2f
cfo2 fo2 vss 2f
cend1 end1 vss 1f
cend2 end2 vss 3f
cend3 end3 vss 2f
cmodin2 modin2 vss 1f
cp0 p0 vss 3f
cp1 p1 vss 3f
cp2 p2 vss 3f
cp3 p3 vss 3f
cp4 p4 vss 3f
.ends
