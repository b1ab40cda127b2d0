.subckt decap vdd vss
* SUPPLY DECOUPLING
* About 200 pF of thin-oxide NMOS in inversion, so that the 0.5 nH package inductance
* resonates near 500 MHz, well below the VCO, with under 3 Ohm at its peak.
xc vss vdd vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=10 ad=31.9 as=31.9 pd=223 ps=223 m=12 mult=12 ; twelve 200x10 um devices in ten fingers, about 17 pF each, one instance so ngspice evaluates the model once, mult for the kit's mismatch of twelve
.ends decap
