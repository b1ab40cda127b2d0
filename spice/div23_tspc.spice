.subckt div23_tspc vdd vss clk modin p hold fo modout

* TOGGLE INPUT LATCH
* fo' = NOT(fo OR (modout AND p)). The swallow term is folded into this latch as in the
* prescaler, so the toggle loop keeps three gate delays at the full input rate.
xm1 a1 fo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three-high pull-up, widest devices of the cell
xm2 a2 modout a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ parallel pair in the same stack
xm3 a2 p a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ parallel pair in the same stack
xm4 x clk a2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clock device of the stack
xm5 x fo vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ single pull-down
xm6 x modout b1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ two-high pull-down
xm7 b1 p vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ two-high pull-down

* TOGGLE PRECHARGE STAGE
xm8 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge has a whole half period
xm9 y x b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high evaluate stack
xm10 b2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high evaluate stack

* TOGGLE OUTPUT LATCH
xm11 fo y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives the next cell's clock pins
xm12 fo y b3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high discharge stack
xm13 b3 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high discharge stack

* END-OF-CYCLE INPUT LATCH
* The flip-flop stores NOT(fo AND modin), and the inverter below gives modout, so modout
* is high for one input period after fo falls in the cycle where modin is high.
xm14 c1 fo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pull-up pair
xm15 c1 modin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pull-up pair
xm16 xm clk c1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clock device of the stack
xm17 xm fo b4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two-high pull-down
xm18 b4 modin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two-high pull-down

* END-OF-CYCLE PRECHARGE STAGE
xm19 ym clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge has a whole half period
xm20 ym xm b5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two-high evaluate stack
xm21 b5 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two-high evaluate stack

* END-OF-CYCLE OUTPUT LATCH
xm22 mb ym vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output latch pull-up
xm23 mb ym b6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two-high discharge stack
xm24 b6 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two-high discharge stack

* MODOUT DRIVER
xm25 modout mb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the toggle latch and the previous cell
xm26 modout mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ twice the nmos for equal edges

* STOPPED STATE
* With the clock held low, fo and mb are driven by no device. hold pulls both low, so a stopped cell
* sits statically at fo low and modout high, and every other node of the cell is then driven
* through its open input latch or its precharge device. div_mmd holds every cell until the chain's
* clock runs, and the last one also while the extension leaves it out. Held with the clock running
* (two input periods at a start), hold fights the output stages while the clock is high and pulls
* fo and mb low again while it is low.
xm27 fo hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, off whenever the cell runs
xm28 mb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, off whenever the cell runs
.ends
