.subckt mmd_buffer vdd vss in enable out

* ENABLE GATE
* out = in AND enable, so the chain's clock is held low while the fractional path is off.
xm1 gate in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, this pin loads the ring tap
xm2 gate enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xm3 gate in n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clocked device next to the output
xm4 n1 enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, held on in fractional mode

* DRIVER
xm5 out gate vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ drives the first cell's clock pins
xm6 out gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ about 2.3 times the nmos for equal edges
.ends
