.subckt outbuf vdd vss in out

* TAPERED CHAIN
xm1 a in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ smallest stage, keeps the load on the ring tap low
xm2 a in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 2.4 times the nmos for equal edges
xm3 b a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ taper of about three
xm4 b a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ 2.4 times the nmos
xm5 c b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ taper of about three
xm6 c b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 2.5 times the nmos
xm7 out c vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ drives 200 fF
xm8 out c vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ three times the nmos to even out the edges into 200 fF
.ends
