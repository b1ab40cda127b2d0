* SUPPLIES
* The chain and its buffer have their own source, so that their current can be read apart.
vsup vdd 0 {vdd}
vmmd vmmd 0 {vdd}

* CHAIN, MUX AND THE LOGIC'S INPUT
vfrac fracin 0 pwl(0 {vdd*frac*early} {tfrac} {vdd*frac*early} {tfrac + 50p} {vdd*frac})
rfrac fracin frac_en 1k
rmux_idle fdiv_int 0 1meg
xmmd_buffer vmmd 0 vco frac_en clock mmd_buffer
xmmd vmmd 0 clock frac_en mod0 mod1 mod2 mod3 mod4 fdiv_frac div_mmd
xselect fdiv_int fdiv_frac frac_en 0 0 vdd vdd fdiv sky130_fd_sc_hd__mux2_2
xlogic fdiv 0 0 vdd vdd fdiv_load sky130_fd_sc_hd__inv_1

* MODULUS SEQUENCER
* An ideal master-slave pair counts the falls of fdiv while frac_en is high, as the logic's
* div_clk does. Both switches see fdiv 2.3 ns late, through four stages of an RC and a threshold,
* each shorter than the shortest high phase, and the slave follows the master about 200 ps after
* the late fall through its 300 ps time constant. The modulus bits therefore change about 2.5 ns
* after the fall of fdiv, the logic's clock tree and clock-to-output at its slow corner, the
* latest that its timing allows. Event-driven buffers cut the step at every event, and a
* transmission line held it near 2 ps. The tables in fracdiv_moduli.inc map the count to the
* modulus; their generator is picklock.fracdiv_sequence.
.subckt late_stage in out
bthreshold edge 0 v = {vdd}*(0.5 + 0.5*tanh(20*(v(in)/{vdd} - 0.5)))
rdelay edge out 1k
cdelay out 0 0.83p
.ends
xlate1 fdiv late1 late_stage
xlate2 late1 late2 late_stage
xlate3 late2 late3 late_stage
xlate4 late3 late4 late_stage
blate fdiv_late 0 v = {vdd}*(0.5 + 0.5*tanh(20*(v(late4)/{vdd} - 0.5)))
bcounted counted 0 v = min(v(fdiv_late), v(frac_en))
.model swmaster sw vt={vdd/2} vh=0.1 ron=1k roff=1e12
.model swslave sw vt={-vdd/2} vh=0.1 ron=3k roff=1e12
bnext next 0 v = floor(v(slave) + 0.5) + 1
smaster master next counted 0 swmaster
cmaster master 0 100f
ehold held 0 master 0 1
sslave slave held 0 counted swslave
cslave slave 0 100f
bcount count 0 v = floor(v(slave) + 0.5)
.ic v(master)=0 v(slave)=0

* MODULUS BITS
* Each bit goes through a kit buffer, as from the logic.
.subckt bit vdd modulus out weight=1
bvalue value 0 v = {vdd} * (floor(v(modulus) / ({weight})) - 2 * floor(v(modulus) / ({2 * weight})))
rvalue value edge 1k
cvalue edge 0 20f
xbuffer edge 0 0 vdd vdd out sky130_fd_sc_hd__buf_1
.ends
xbit0 vdd modulus mod0 bit weight=1
xbit1 vdd modulus mod1 bit weight=2
xbit2 vdd modulus mod2 bit weight=4
xbit3 vdd modulus mod3 bit weight=8
xbit4 vdd modulus mod4 bit weight=16
