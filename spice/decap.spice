.subckt decap vdd vss
* SUPPLY DECOUPLING
* About 200 pF of thin-oxide NMOS in inversion, so that the 0.5 nH package inductance
* resonates near 500 MHz, well below the VCO, with under 3 Ohm at its peak.
xc0 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=10 ad=31.9 as=31.9 pd=223 ps=223 ; 200x10 um in ten fingers, about 17 pF
xc1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=10 ad=31.9 as=31.9 pd=223 ps=223
xc2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=10 ad=31.9 as=31.9 pd=223 ps=223
xc3 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=10 ad=31.9 as=31.9 pd=223 ps=223
xc4 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=10 ad=31.9 as=31.9 pd=223 ps=223
xc5 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=10 ad=31.9 as=31.9 pd=223 ps=223
xc6 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=10 ad=31.9 as=31.9 pd=223 ps=223
xc7 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=10 ad=31.9 as=31.9 pd=223 ps=223
xc8 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=10 ad=31.9 as=31.9 pd=223 ps=223
xc9 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=10 ad=31.9 as=31.9 pd=223 ps=223
xc10 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=10 ad=31.9 as=31.9 pd=223 ps=223
xc11 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=10 ad=31.9 as=31.9 pd=223 ps=223
.ends decap
