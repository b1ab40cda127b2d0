* Behavioural stand-in for vco_core, used only to bring the loop up in steps.
.subckt vco_core vdd vss en_vco band0 band1 band2 band3 band4 band5 vint vprop iai ph1 ph2 ph3 vco
+ fmax=2.0e9 ratio=3.3 kint=0.10 kprop=0.10 vmid=0.9

* BAND CODE
bcode code vss v = (v(band0)>0.9) + 2*(v(band1)>0.9) + 4*(v(band2)>0.9)
+ + 8*(v(band3)>0.9) + 16*(v(band4)>0.9) + 32*(v(band5)>0.9)

* FREQUENCY IN GHZ
* kint and kprop are fractional tuning per volt, so the gain scales with the band.
bfreq freq vss v = fmax*1e-9/(1 + (ratio - 1)*v(code)/63)
+ * (1 + kint*(v(vint) - vmid) + kprop*(v(vprop) - vmid)) * (v(en_vco) > 0.9)

* PHASE IN CYCLES
* The node counts cycles: 1 mS into 1 pF integrates the frequency given in GHz.
gphase vss phase freq vss 1e-3
cphase phase vss 1e-12
rphase phase vss 1e12

* OUTPUT
bvco vco vss v = v(vdd)*(0.5 + 0.5*tanh(8*sin(2*pi*v(phase))))
rph1 ph1 vco 1k
rph2 ph2 vco 1k
rph3 ph3 vco 1k
riai iai vss 30k
.ends vco_core
