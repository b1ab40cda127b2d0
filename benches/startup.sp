picklock start-up from a cold supply

.options method=trap
.include ../spice/picklock.spice

* SUPPLY
* The supply ramps in 200 ns, en_bias follows at 300 ns and en_vco 1 us later, as the sequencer does.
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply supply_r 1
lsupply supply_r vdd 0.5n
vbench vbench 0 {vdd}

* INPUTS
vref ref_s 0 pulse(0 {vdd} 5n 60p 60p 9.94n 20n)
xref ref_s 0 0 vbench vbench ref_in sky130_fd_sc_hd__buf_2
ven_bias en_bias_s 0 pwl(0 0 300n 0 300.1n {vdd})
xen_bias en_bias_s 0 0 vbench vbench en_bias sky130_fd_sc_hd__buf_2
ven_vco en_vco_s 0 pwl(0 0 1.3u 0 1.3001u {vdd})
xen_vco en_vco_s 0 0 vbench vbench en_vco sky130_fd_sc_hd__buf_2
vlow low 0 0
rlow low quiet 1k
rhigh vbench busy 1k

* Band 32 with vint held at the middle tap, as at the first step of the band search.
xpll vdd 0 ref_in clk_out fdiv en_bias en_vco quiet
+ quiet quiet quiet quiet quiet busy quiet busy
+ quiet quiet quiet busy quiet busy busy quiet picklock
cclk clk_out 0 200f
xlogic fdiv 0 0 vbench vbench fdiv_load sky130_fd_sc_hd__inv_1

* STEP GRID
* Nothing switches fast before en_vco, so the run takes 2 ns steps there. This triangle puts a
* breakpoint every 50 ps from 1.29 us on, which holds the ring's steps to 50 ps or less.
vgrid grid 0 pulse(0 1 1.29u 50p 50p 0 100p)
rgrid grid 0 1meg

.control
set wr_singlescale
set wr_vecnames

* Every node starts at 0 V with the supply, so the operating point is skipped.
tran 2n 1.62u 0 2n uic
wrdata startup.txt v(xpll.vco) v(xpll.vint) v(xpll.vcm) v(xpll.iai) v(en_bias) v(en_vco)
.endc
.end
