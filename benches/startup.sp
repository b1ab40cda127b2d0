picklock start-up from a cold supply

.options method=trap
.include ../spice/picklock.spice

* FRACTIONAL DIVIDER
* Its chain is left out behind its gated buffer, which stays on the vco tap, as in the loop decks:
* with frac_en low the chain is held and only leaks. Run to 2.3 us at tt with and without it, the
* ring's frequency in each 40 ns window after en_vco agreed within 0.03% either way with no offset,
* and its 720th edge within 9 ps, while the chain doubled the run's CPU (design failures, Fractional
* divider's cost in the integer runs).
.include standin/div_mmd.spice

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
+ quiet quiet quiet busy quiet busy busy quiet
+ quiet quiet quiet quiet quiet quiet picklock
cclk clk_out 0 200f
xlogic fdiv 0 0 vbench vbench fdiv_load sky130_fd_sc_hd__inv_1

.control
set wr_singlescale
set wr_vecnames

* RUN LENGTH
* The ring's frequency still rises by up to 0.1% in 40 ns at 320 ns after en_vco, while the
* active-inductor bias recovers, so a fixed length gives no final value. The run stops 80 ns after
* en_vco and goes on in 20 ns pieces until, at three stops in a row, the mean frequency of the last
* 40 ns is within 0.025% (a twentieth of the settling tolerance) of the 40 ns before, at most 960 ns
* after en_vco. Three stops, because a single 40 ns window at ff moves by about 0.02% from cycle
* noise alone. startup_post checks the same on the record and fails a run that ended early.
let enable = 1.3u
let window = 40n
let piece = 20n
let limit = 0.00025
let pieces = 44
let stopping = enable + 2*window
stop when time = $&stopping

* Every node starts at 0 V with the supply, so the operating point is skipped. The ring's steps
* come from the truncation error, about 25 a cycle at ff.
tran 2n 2.3u 0 2n uic

let count = 0
let steady = 0
while count < pieces
  let n = length(time)
  let half = v(vbench)[0]/2
  let before = v(xpll.vco)[0,n-2]
  let after = v(xpll.vco)[1,n-1]
  let rise = (before lt half) and (after ge half)
  let edge = time[0,n-2] + (half - before)/(after - before + 1 - rise)*(time[1,n-1] - time[0,n-2])
  let now = time[n-1]
  let early = rise*(edge gt now - 2*window)*(edge le now - window)
  let late = rise*(edge gt now - window)*(edge le now)
  let f_early = (mean(early)*length(early) - 1)/(vecmax(edge*early) - vecmin(edge*early + 1 - early))
  let f_late = (mean(late)*length(late) - 1)/(vecmax(edge*late) - vecmin(edge*late + 1 - late))
  let drift = f_late/f_early - 1
  let steady = (steady + 1)*(abs(drift) lt limit)
  if steady ge 3
    break
  end
  let stopping = stopping + piece
  stop when time = $&stopping
  resume
  let count = count + 1
end
wrdata startup.txt v(xpll.vco) v(xpll.vint) v(xpll.vcm) v(xpll.iai) v(en_bias) v(en_vco)

* CPU TIME
* rusage prints only the elapsed time in this build, so ngspice's CPU time is read from /proc.
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().split(); pid = os.getppid(); pid = pid if stat(pid)[1] == '(ngspice)' else int(stat(pid)[3]); fields = stat(pid); print('cpu_s = %.1f' % ((int(fields[13]) + int(fields[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
