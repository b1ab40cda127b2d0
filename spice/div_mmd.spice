.subckt div_mmd vdd vss vco frac_en mod0 mod1 mod2 mod3 mod4 fdiv_frac

* INPUT BUFFER
xbuffer vdd vss vco frac_en clock mmd_buffer

* 2/3 CELLS
xcell0 vdd vss clock end1 p0 out0 end0 div23_tspc
xcell1 vdd vss out0 end2 p1 out1 end1 div23_tspc
xcell2 vdd vss out1 modin2 p2 out2 end2 div23_tspc
xcell3 vdd vss clock3 vdd p3 out3 end3 div23_tspc

* EXTENSION
* With p4 low the third cell sees modin high every cycle, which gives 8 to 15, and the last
* cell's clock is held low. The clock is gated while out2 is low, so the last cell stops and
* restarts in the state it has at the load point, and the first long cycle counts right.
* The stopped cell keeps that state on its dynamic nodes, which the bench checks over four
* short cycles in a row at 0.33 GHz.
xgate out2 p4 vss vss vdd vdd clock3 sky130_fd_sc_hd__and2_1
xextend end3 p4 vss vss vdd vdd modin2 sky130_fd_sc_hd__or2b_1

* MODULUS LATCH
* The bits are loaded on the rise of end2, two input periods before fdiv_frac rises, and set
* the length of the period that starts there. The logic changes mod[4:0] after fdiv_frac falls,
* 40 to 60% of a cycle earlier. The first cell reads its bit four input periods after the load.
xload end2 vss vss vdd vdd load sky130_fd_sc_hd__clkbuf_1
xlatch0 load mod0 vss vss vdd vdd p0 sky130_fd_sc_hd__dfxtp_1
xlatch1 load mod1 vss vss vdd vdd p1 sky130_fd_sc_hd__dfxtp_1
xlatch2 load mod2 vss vss vdd vdd p2 sky130_fd_sc_hd__dfxtp_1
xlatch3 load mod3 vss vss vdd vdd p3 sky130_fd_sc_hd__dfxtp_1
xlatch4 load mod4 vss vss vdd vdd p4 sky130_fd_sc_hd__dfxtp_1

* HALF-CYCLE TIMER
* A token taken from end2 steps along on each edge of out1, two input periods apiece once the
* swallows are done, and the first step that lies near half the modulus resets fdiv_frac.
* It is cleared at the end of the cycle, because a short cycle ends before the token does.
* Flip-flops on the rise of out1 take only signals that change on its fall. end2 and out2
* change within a gate delay of that rise, inside the kit flip-flop's hold time at ff, so the
* token is taken from start and the clear is retimed on the fall.
xinvert out1 vss vss vdd vdd out1b sky130_fd_sc_hd__clkinv_1
xend out2 modin2 vss vss vdd vdd ending sky130_fd_sc_hd__and2_1
xclear out1b ending vss vss vdd vdd clear sky130_fd_sc_hd__dfxtp_1
xstep0 out1 start vss vss vdd vdd step0 sky130_fd_sc_hd__dfxtp_1
xkeep1 clear step0 vss vss vdd vdd next1 sky130_fd_sc_hd__and2b_1
xstep1 out1 next1 vss vss vdd vdd step1 sky130_fd_sc_hd__dfxtp_1
xkeep2 clear step1 vss vss vdd vdd next2 sky130_fd_sc_hd__and2b_1
xstep2 out1 next2 vss vss vdd vdd step2 sky130_fd_sc_hd__dfxtp_1
xkeep3 clear step2 vss vss vdd vdd next3 sky130_fd_sc_hd__and2b_1
xstep3 out1 next3 vss vss vdd vdd step3 sky130_fd_sc_hd__dfxtp_1
xhalf0 out1b step0 vss vss vdd vdd half0 sky130_fd_sc_hd__dfxtp_1
xhalf1 out1b step1 vss vss vdd vdd half1 sky130_fd_sc_hd__dfxtp_1
xhalf2 out1b step2 vss vss vdd vdd half2 sky130_fd_sc_hd__dfxtp_1
xstart out1b end2 vss vss vdd vdd start sky130_fd_sc_hd__dfxtp_1

* RESET SELECT
* The reset comes 2*j input periods after the second rise of out1 in the cycle, with
* j = 2 - p1 for 12 to 15 and j = 3 + 2*p3 + p2 - p1 for 16 to 31. The duty is then 43 to 54%
* before the gate delays.
xshort step1 half0 step1 half0 p1 vss vss vss vdd vdd short sky130_fd_sc_hd__mux4_1
xlow half1 step1 step2 half1 p1 p2 vss vss vdd vdd low sky130_fd_sc_hd__mux4_1
xhigh half2 step2 step3 half2 p1 p2 vss vss vdd vdd high sky130_fd_sc_hd__mux4_1
xreset short short low high p3 p4 vss vss vdd vdd reset sky130_fd_sc_hd__mux4_1
xresetb reset vss vss vdd vdd resetb sky130_fd_sc_hd__inv_1

* SET PATH
* The set pulse passes through two muxes of its own, so that both edges of fdiv_frac see the
* same gate delays after their flip-flops.
xopen step0 start vss vss vdd vdd open sky130_fd_sc_hd__and2b_1
xpad0 open open open open vss vss vss vss vdd vdd open1 sky130_fd_sc_hd__mux4_1
xpad1 open1 open1 open1 open1 vss vss vss vss vdd vdd open2 sky130_fd_sc_hd__mux4_1
xsetbuf open2 vss vss vdd vdd set sky130_fd_sc_hd__buf_1

* OUTPUT LATCH
* Set wins over reset, and the reset of a stale token is gone before the set pulse ends.
xhold hold resetb set vss vss vdd vdd hold sky130_fd_sc_hd__a21o_1
xdrive hold vss vss vdd vdd fdiv_frac sky130_fd_sc_hd__buf_2

* WIRE LOADS
* The cells sit in a row about 40 um long beside the latch and the timer, metal 2 at about
* 0.08 fF/um.
cclock clock vss 1f
cout0 out0 vss 1f
cout1 out1 vss 3f
cout2 out2 vss 2f
cend1 end1 vss 1f
cend2 end2 vss 3f
cmodin2 modin2 vss 1f
cp0 p0 vss 3f
cp1 p1 vss 4f
cp2 p2 vss 3f
cp3 p3 vss 4f
cp4 p4 vss 4f
.ends
