* Stand-in for vco_wires beside the behavioural oscillator, which has no stage nodes to load.
.subckt vco_wires vss ph1 ph2 ph3 vco vint vprop
cvco vco vss 5f
.ends vco_wires
