picklock divider bench: the divider chain driven by the loaded ring at its fastest and slowest settings

.options method=trap xmu=0.4
.include ../spice/picklock.spice

* RUN SETTINGS
* slow = 0 is band 0 with both control lines at VDD, slow = 1 is band 63 with both at 0 V.
* tv is the ring period that the nsel schedule is laid out in, measured before each run.
.param slow=0 tv=0.5n
.param t18={1n + 120*tv} t20={1n + 221*tv}

* SUPPLIES
vsup vdd 0 {vdd}
vdivs vddd 0 {vdd}

* ENABLE KICK
ven enin 0 pulse(0 {vdd} 0.2n 50p 50p 1 2)
xen enin 0 0 vdd vdd en_vco sky130_fd_sc_hd__buf_2

* RESTING RING
* Hold the varactor gates and wells with .ic through the operating point; ngspice releases them
* at the first step. At ss and -40 C the point needs true gmin stepping, which drops node sets
* after its first step, and Newton then overshoots the varactors into a cosh overflow.
.ic v(ph1)=0 v(ph2)={vdd} v(ph3)={vdd}
.ic v(vint)={vdd*(1-slow)} v(vprop)={vdd*(1-slow)}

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

* DIVIDE RATIO
* N = 16 until t18, then 18 until t20, then 20, each for five to seven output periods.
vnsel0 nsel0in 0 pwl(0 0 {t18} 0 {t18 + 0.1n} {vdd} {t20} {vdd} {t20 + 0.1n} 0)
vnsel1 nsel1in 0 pwl(0 0 {t20} 0 {t20 + 0.1n} {vdd})
rnsel0 nsel0in nsel0 1k
rnsel1 nsel1in nsel1 1k

* DIVIDERS AND LOADS
* As in picklock in integer mode: frac_en low gates the fractional divider's buffer off, which
* stays on the tap as its load, and the mux passes the integer divider to fdiv. The held chain
* behind the buffer is left out, as in the loop decks; the fracdiv bench runs it.
xdiv2 vddd 0 vco half div2_tspc
xdiv8910 vddd 0 half nsel0 nsel1 fdiv_int div8910_tspc
xmmd_buffer vddd 0 vco 0 mmd_clock mmd_buffer
xselect fdiv_int 0 0 0 0 vdd vdd fdiv sky130_fd_sc_hd__mux2_2
xout vdd 0 vco clk_out outbuf
cload clk_out 0 200f
xlogic fdiv 0 0 vdd vdd fdiv_load sky130_fd_sc_hd__inv_1

.control
set wr_singlescale
set wr_vecnames
set probe_stops = ( 12n 33n )
set probe_steps = ( 10p 20p )
foreach setting 0 1

* RING PERIOD
* A short run finds the period that lays out the schedule of the main run. The ring
* runs above 1 GHz at the fast setting and above 300 MHz at the slow one, so each
* run gives about ten rises at the slowest corner, and 50 steps a period or more.
  alterparam slow = $setting
  reset
  let index = $setting + 1
  set index = "$&index"
  set probe_stop = $probe_stops[$index]
  set probe_step = $probe_steps[$index]
  tran $probe_step $probe_stop 0 $probe_step
  let above = v(vco) gt v(vdd) / 2
  let points = length(above)
  let rises = above[1,points-1] gt above[0,points-2]
  let edges = mean(rises) * (points - 1)
  if edges < 6
    echo "error: the ring gives $&edges edges in $probe_stop at setting $setting"
    quit 1
  end
  let last = floor(edges)
  meas tran ta when v(vco)=v(vdd)/2 rise=3
  meas tran tb when v(vco)=v(vdd)/2 rise=$&last
  let period = (tb - ta) / (last - 3)
  set period = "$&period"
  destroy all

* MAIN RUN
  alterparam tv = $period
  reset
  let tstop = 1n + 333 * $period
  let tstep = $period / 50
  tran $&tstep $&tstop 0 $&tstep
  set runfile = divider_fast.txt
  if $setting = 1
    set runfile = divider_slow.txt
  end
  wrdata $runfile v(vco) v(fdiv) v(nsel0) v(nsel1)
  destroy all
end

* CPU TIME
* rusage prints only the elapsed time in this build, so ngspice's CPU time is read from /proc.
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().split(); pid = os.getppid(); pid = pid if stat(pid)[1] == '(ngspice)' else int(stat(pid)[3]); fields = stat(pid); print('cpu_s = %.1f' % ((int(fields[13]) + int(fields[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
