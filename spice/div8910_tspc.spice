.subckt div8910_tspc vdd vss in nsel0 nsel1 out

* PRESCALER FIRST STAGE
* The 4/5 gate is folded into the input latch, which computes NOT(q2 OR (q3 AND mode))
* and saves a gate delay in the loop.
xm1 a1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three-high pull-up stack, widest devices of the prescaler
xm2 a2 q3 a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ parallel pair in the same stack
xm3 a2 mode a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ parallel pair in the same stack
xm4 x1 in a2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clock device of the stack
xm5 x1 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ single pull-down
xm6 x1 q3 a3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ two-high pull-down
xm7 a3 mode vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ two-high pull-down
xm8 y1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge has a whole half period
xm9 y1 x1 a4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high evaluate stack
xm10 a4 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high evaluate stack
xm11 o1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output latch pull-up
xm12 o1 y1 a5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high discharge stack
xm13 a5 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high discharge stack

* PRESCALER SECOND STAGE
xm14 b1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two-high pull-up
xm15 x2 in b1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two-high pull-up
xm16 x2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ single pull-down
xm17 y2 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge has a whole half period
xm18 y2 x2 b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high evaluate stack
xm19 b2 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high evaluate stack
xm20 o2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output latch pull-up
xm21 o2 y2 b3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high discharge stack
xm22 b3 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high discharge stack
xm23 q2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ drives the first stage and the toggle clock
xm24 q2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ twice the nmos for equal edges

* PRESCALER THIRD STAGE
xm25 c1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two-high pull-up
xm26 x3 in c1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two-high pull-up
xm27 x3 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ single pull-down
xm28 y3 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge has a whole half period
xm29 y3 x3 c2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high evaluate stack
xm30 c2 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high evaluate stack
xm31 q3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output latch pull-up
xm32 q3 y3 c3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high discharge stack
xm33 c3 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high discharge stack

* TOGGLE
* Its clock phases last up to three prescaler input periods. At ff and 125 C, pull-up
* leakage lifts a floating low xt far enough to discharge yt, so the clock device is long
* and the pull-down wide to keep xt low by leakage alone. A keeper on xt was tried and
* lost its charge to the evaluate stack at the clock edge. yt and t carry weak keepers.
xm34 d1 t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ runs at a quarter of the prescaler rate at most
xm35 xt q2 d1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long, cuts its leakage into a floating xt
xm36 xt t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide, its leakage holds a floating xt low
xm37 yt q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge
xm38 yt xt d2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ two-high evaluate stack
xm39 d2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ two-high evaluate stack
xm40 yt t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long keeper, weak against the evaluate stack
xm41 t yt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output latch pull-up
xm42 t yt d3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ two-high discharge stack
xm43 d3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ two-high discharge stack
xm44 t out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long feedback, weak against the latch
xm45 t out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long feedback, weak against the latch
xm46 out t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the pfd input
xm47 out t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the nmos for equal edges

* MODE GATE
* mode = nsel1 OR (nsel0 AND t). Taking t rather than out puts the 4-cycle half of N = 9
* in the high phase, which keeps the duty cycle nearer 50% once the output delays are added.
xm48 e1 nsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, has two prescaler cycles to settle
xm49 modeb t e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xm50 modeb nsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xm51 e2 nsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum size
xm52 modeb nsel0 e2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum size
xm53 modeb t e2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum size
xm54 mode modeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xm55 mode modeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum size
.ends
