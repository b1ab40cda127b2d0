picklock fractional divider bench: div_mmd in the top, driven by the loaded ring at its fastest and slowest settings

.options method=trap xmu=0.4
.include ../spice/div_mmd.spice
.include ../spice/picklock.spice
.include fracdiv_moduli.inc

* RUN SETTINGS
* slow = 0 is band 0 with both control lines at VDD, slow = 1 is band 63 with both at 0 V.
* frac = 0 holds the chain and ring = 0 the ring, for the chain's idle current at the end.
.param slow=0 frac=1 ring=1
vall nall 0 {all_periods}
vsweep nsweep 0 {sweep_periods}

* SUPPLIES
* The chain and its buffer have their own source, so that their current can be read apart.
vsup vdd 0 {vdd}
vdivs vddd 0 {vdd}
vmmd vmmd 0 {vdd}

* ENABLE KICK
ven enin 0 pulse(0 {vdd*ring} 0.2n 50p 50p 1 2)
xen enin 0 0 vdd vdd en_vco sky130_fd_sc_hd__buf_2

* RESTING RING
* As in the divider bench: the varactor gates and wells are held with .ic through the operating
* point, and the ideal counter starts at 0.
.ic v(ph1)=0 v(ph2)={vdd} v(ph3)={vdd}
.ic v(vint)={vdd*(1-slow)} v(vprop)={vdd*(1-slow)}
.ic v(master)=0 v(slave)=0

* BAND CODE AND CONTROL LINES
vband bandin 0 {vdd*slow}
rbb0 bandin band0 1k
rbb1 bandin band1 1k
rbb2 bandin band2 1k
rbb3 bandin band3 1k
rbb4 bandin band4 1k
rbb5 bandin band5 1k
vctl ctlin 0 {vdd*(1-slow)}
rint ctlin vint 200
cint vint 0 1p
rprop ctlin vprop 200
cprop vprop 0 1p

* BIAS
ren_bias vdd en_bias 1k
xbias vdd 0 en_bias iai icp vcm vtap_lo vtap_mid vtap_hi bias
xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RING
xvco vdd 0 en_vco band0 band1 band2 band3 band4 band5 vint vprop iai ph1 ph2 ph3 vco vco_core
xruns 0 vco vint vprop vco_runs

* DIVIDERS, MUX AND LOADS
* As in picklock: the integer divider runs beside the chain at N = 16, and the mux takes fdiv
* from the chain with frac_en high.
vfrac fracin 0 {vdd*frac}
rfrac fracin frac_en 1k
xdiv2 vddd 0 vco half div2_tspc
xdiv8910 vddd 0 half 0 0 fdiv_int div8910_tspc
xmmd_buffer vmmd 0 vco frac_en clock mmd_buffer
xmmd vmmd 0 clock frac_en mod0 mod1 mod2 mod3 mod4 fdiv_frac div_mmd
xselect fdiv_int fdiv_frac frac_en 0 0 vdd vdd fdiv sky130_fd_sc_hd__mux2_2
xout vdd 0 vco clk_out outbuf
cload clk_out 0 200f
xlogic fdiv 0 0 vdd vdd fdiv_load sky130_fd_sc_hd__inv_1

* MODULUS SEQUENCER
* An ideal master-slave pair counts the falls of fdiv, as the logic's div_clk does. The master
* takes count + 1 while fdiv is high, and the slave follows it once fdiv falls, about 200 ps late
* through its 300 ps time constant, which stands in for the logic's clock-to-out. The table in
* fracdiv_moduli.inc maps the count to the modulus; its generator is picklock.fracdiv_sequence.
.model swmaster sw vt={vdd/2} vh=0.1 ron=1k roff=1e12
.model swslave sw vt={-vdd/2} vh=0.1 ron=3k roff=1e12
bnext next 0 v = floor(v(slave) + 0.5) + 1
smaster master next fdiv 0 swmaster
cmaster master 0 100f
ehold held 0 master 0 1
sslave slave held 0 fdiv swslave
cslave slave 0 100f
bcount count 0 v = floor(v(slave) + 0.5)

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

.control
set wr_singlescale
set wr_vecnames
foreach setting 0 1

* RING PERIOD
* A 24 ns run at a 20 ps step finds the period that sets the length and step of the main run. It
* gives at least seven rises at the slowest setting of every corner.
  alterparam slow = $setting
  reset
  tran 20p 24n 0 20p
  let above = v(vco) gt v(vdd) / 2
  let points = length(above)
  let rises = above[1,points-1] gt above[0,points-2]
  let edges = mean(rises) * (points - 1)
  if edges < 6
    echo "error: the ring gives $&edges edges in 24 ns at setting $setting"
    quit 1
  end
  let last = floor(edges)
  meas tran ta when v(vco)=v(vdd)/2 rise=3
  meas tran tb when v(vco)=v(vdd)/2 rise=$&last
  let period = (tb - ta) / (last - 3)
  set period = "$&period"
  let count_all = v(nall)[0]
  let count_sweep = v(nsweep)[0]
  set count_all = "$&count_all"
  set count_sweep = "$&count_sweep"
  destroy all

* MAIN RUN
* The fastest setting runs the whole table (sweep, crossings, steps and the modulator's own
* output), the slowest the sweep, crossings and steps; 40 periods more cover the start.
  reset
  let periods = $count_all + 40
  set runfile = fracdiv_fast.txt
  if $setting = 1
    let periods = $count_sweep + 40
    set runfile = fracdiv_slow.txt
  end
  let tstop = 2n + periods * $period
  let tstep = $period / 50
  tran $&tstep $&tstop 0 $&tstep
  wrdata $runfile v(vco) v(fdiv) v(modulus) v(clock) v(xmmd.end2) v(xmmd.start)
  destroy all
end

* IDLE CURRENT
* With frac_en low the buffer holds the chain's clock low and every cell is held, so the chain and
* its buffer draw only leakage; the ring is held too, so that no charge couples through the
* buffer's input. A short run from the same held operating point as the main runs, because a bare
* op at ff overflowed a varactor's cosh: .ic holds nothing in an op.
alterparam slow = 0
alterparam frac = 0
alterparam ring = 0
reset
tran 10p 12n 0 10p
meas tran idle avg i(vmmd) from=6n to=12n
let idle_ua = -1e6 * idle
echo idle_current_ua = $&idle_ua
destroy all

* CPU TIME
* rusage prints only the elapsed time in this build, so ngspice's CPU time is read from /proc.
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().split(); pid = os.getppid(); pid = pid if stat(pid)[1] == '(ngspice)' else int(stat(pid)[3]); fields = stat(pid); print('cpu_s = %.1f' % ((int(fields[13]) + int(fields[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
