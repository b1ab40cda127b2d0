.subckt vco_wires vss ph1 ph2 ph3 vco vint vprop

* STAGE NODES
* Each bank is an 8 by 8 array of 2 um MIM units at a 3 um pitch above its stage.
* Its top-plate straps are about 190 um of metal 4 at 0.1 fF/um, and the net from
* the driver to the next stage and up to the bank about 60 um of metal 2 at 0.12 fF/um.
cph1 ph1 vss 26f
cph2 ph2 vss 26f
cph3 ph3 vss 26f

* TAP
* About 40 um of metal 2 from the tap inverter to the divider and output buffer.
cvco vco vss 5f

* CONTROL LINES
* vint and vprop each cross the three stages, about 150 um of metal 3 at 0.08 fF/um,
* plus the run to the pump edge of the core.
cvint vint vss 15f
cvprop vprop vss 15f
.ends
