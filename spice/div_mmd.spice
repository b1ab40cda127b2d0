.subckt div_mmd vdd vss clock frac_en mod0 mod1 mod2 mod3 mod4 fdiv_frac

* 2/3 CELLS
xcell0 vdd vss clock end1 p0 stop fo0 end0 div23_tspc
xcell1 vdd vss fo0 end2 p1 stop fo1 end1 div23_tspc
xcell2 vdd vss fo1 modin2 p2 stop fo2 end2 div23_tspc
xcell3 vdd vss clock3 vdd p3 stop3 fo3 end3 div23_tspc

* START AND HOLDS
* frac_en comes straight from its register, so it may rise while the ring is stopped. Every cell
* is held (fo low, modout high) until run, which two static kit flip-flops raise on the second fall
* of the chain's clock after frac_en, so a runt pulse from the buffer when frac_en rises while vco is
* high has a whole input period to settle in the first. Before run the clock reaches the first cell:
* the hold devices fight its output stage while the clock is high (fo0 reached 0.83 to 1.34 V and
* the node behind end0 0.40 to 1.14 V at the fastest setting of ff, tt and ss) and pull both low
* again while it is low, so the cells start from the held state on the first rise after run. The last
* cell is held also while the extension leaves it out. In integer mode both flip-flops are held
* reset and the clock is held low, so nothing switches and no node floats.
xsync0 clock vdd frac_en vss vss vdd vdd sync sky130_fd_sc_hd__dfrtn_1  $ smallest static reset flip-flop; its clock pin is a minimum inverter on the chain's clock
xsync1 clock sync frac_en vss vss vdd vdd run sky130_fd_sc_hd__dfrtn_1  $ second stage, a whole input period after the first; smallest
xstop run vss vss vdd vdd stop sky130_fd_sc_hd__inv_1  $ smallest; drives six minimum hold gates and the arming gate, once a start
xstop3 run p4 vss vss vdd vdd stop3 sky130_fd_sc_hd__nand2_1  $ smallest; two minimum hold gates

* EXTENSION
* With p4 low the third cell sees modin high every cycle, which gives 8 to 15, and the last
* cell's clock is held low. p4 changes at the load point, where fo2 is low, so the last cell
* stops and restarts on a whole clock pulse.
xgate fo2 p4 vss vss vdd vdd clock3 sky130_fd_sc_hd__and2_1
xextend end3 p4 vss vss vdd vdd modin2 sky130_fd_sc_hd__or2b_1

* MODULUS LATCH
* The load point is the rise of end2, once a cycle in both ranges. The latches are open while end2
* is high and closed at its fall; the bits they hold set the period that starts at the load point,
* and the first cell reads its bit four input periods later. The logic changes mod[4:0] on the fall
* of fdiv, which comes after end2 falls and at least 6.72 input periods before the next load
* (fracdiv at tt, ss and ff, 6.86 at ff), because fdiv rises one input period after the load point and falls at
* least 8 before the next rise. At 1.93 GHz the logic's clock tree and clock-to-output have about
* 3 ns, the flow's constraint on the modulus outputs. While the cells are held end2 is high, so the
* latches follow mod[4:0] and the first cycle after a start counts the bits presented at the release.
xload end2 vss vss vdd vdd load sky130_fd_sc_hd__clkbuf_1
xlatch0 mod0 load vss vss vdd vdd p0 sky130_fd_sc_hd__dlxtp_1  $ smallest kit latch, 18 devices against the dfxtp_1's 24
xlatch1 mod1 load vss vss vdd vdd p1 sky130_fd_sc_hd__dlxtp_1  $ as xlatch0
xlatch2 mod2 load vss vss vdd vdd p2 sky130_fd_sc_hd__dlxtp_1  $ as xlatch0
xlatch3 mod3 load vss vss vdd vdd p3 sky130_fd_sc_hd__dlxtp_1  $ as xlatch0
xlatch4 mod4 load vss vss vdd vdd p4 sky130_fd_sc_hd__dlxtp_1  $ as xlatch0

* RETIMED RISE
* end2 settles three cell delays after a clock edge and is taken on the next one, so the rise of
* fdiv_frac lies one clock-to-output after an input edge at every modulus. At 1.19 GHz (ss) the
* three cells and the setup share one 841 ps input period; fracdiv reads end2 216 to 378 ps
* ahead of the edge over the modulator's cycles on the ring at ff and ss, and a spread of the
* rise under 1 ps there (6 to 23 ps over every modulus with the dfxtp_1 it replaced).
xretime clock end2 armed vss vss vdd vdd start sky130_fd_sc_hd__dfrtp_1  $ the kit's reset version of the dfxtp_1 it replaces, the same clock pin and output

* ARMING
* The held state has end2 high, which the retiming flip-flop would take as a load point on the first
* clock rise. armed rises when end2 first falls after run and stays high until frac_en falls; until
* then start and fdiv_frac are held low, so fdiv first rises at the first load point after the start.
xarm armed_n end2 stop vss vss vdd vdd armed sky130_fd_sc_hd__a21oi_1  $ smallest; switches once a start
xarmed armed vss vss vdd vdd armed_n sky130_fd_sc_hd__inv_1  $ smallest; closes the arming latch

* OUTPUT LATCH
* fdiv_frac is set by the retimed end2 and held while the last active cell's modout is high
* (and armed, so it is low while the cells are held):
* end3 from 16 to 31, which falls 4 + 4*p2 + 2*p1 + p0 input periods after the retimed rise, and
* end2 below 16, which falls 4 + 2*p1 + p0 after it. end3 rises four input periods before the load,
* while fdiv_frac is still low, so it cannot set the latch.
xkeep end3 p4 end2 vss vss vdd vdd keep sky130_fd_sc_hd__a21o_1
xhold fdiv_frac keep armed start vss vss vdd vdd fdiv_frac sky130_fd_sc_hd__a31o_1  $ the three-input version of the a21o_1 it replaces, the same output stage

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
* The start flip-flops and the arming latch sit at the end of the row beside the retiming flip-flop.
csync sync vss 1f
crun run vss 1f
cstop stop vss 3f
carmed armed vss 2f
carmed_n armed_n vss 1f
.ends
