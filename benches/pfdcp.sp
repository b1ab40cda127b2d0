pfdcp: PFD and charge pumps, net charge per reference cycle against input offset
.include ../spice/picklock.spice
.options method=trap noinit
* The operating point skips the plain Newton pass and starts from gmin stepping, with both control
* nodes set at mid-rail. A plain first pass from 0 V throws the varactors' inner nodes hundreds of
* volts away, where the kit's varactor model overflows cosh() and ngspice reports an error.
.options noopiter
* A tight truncation tolerance sets the step, where a 10 ps cap had spent 70% of each run on the
* quiet part of the cycle. At 0.1 the steps are about 5 ps through the PFD's edges and 200 ps on
* the tail. The static phase error at tt, ss and ff then comes within 0.15 ps, and the pump
* currents within 1.2%, of a run capped at 5 ps, where the 10 ps cap read 2.3 ps high at ff.
.options trtol=0.1
.nodeset v(vint)={vdd/2} v(vprop)={vdd/2}

.param toff=0 code=0 vwin=0.9
.param tper=20n tedge=100p tprime=0.4n tstart=4n tfrom=3n

* SUPPLY AND BIAS
* The PFD and pumps have their own supply, so its current is theirs alone.
* icp comes from a 16 uA source with 10 MOhm across it, because the bias block's icp is still
* settling long after its operating point.
vsup vdd 0 {vdd}
vaux vdda 0 {vdd}
ven en 0 {vdd}
iicp vdda icp 16u
ricp vdda icp 10meg
vtlo tap_lo 0 {vdd*25/90}
vtmid tap_mid 0 {vdd*45/90}
vthi tap_hi 0 {vdd*65/90}

* TRIM CODE
* Codes 0 and 31 only, so every bit follows the code.
vb0 t0 0 {vdd*code/31}
vb1 t1 0 {vdd*code/31}
vb2 t2 0 {vdd*code/31}
vb3 t3 0 {vdd*code/31}
vb4 t4 0 {vdd*code/31}

* CLOCKS
* A first pair of edges together clears whatever state the flip-flops took at the operating point.
* The measured pair follows, where a positive toff delays div, so the reference leads and up is the
* longer pulse.
vrefs refs 0 pwl(0 0 {tprime} 0 {tprime+tedge} {vdd} {tprime+1n} {vdd} {tprime+1n+tedge} 0
+ {tstart} 0 {tstart+tedge} {vdd} {tstart+tper/2} {vdd} {tstart+tper/2+tedge} 0)
vdivs divs 0 pwl(0 0 {tprime} 0 {tprime+tedge} {vdd} {tprime+1n} {vdd} {tprime+1n+tedge} 0
+ {tstart+toff*1e-12} 0 {tstart+toff*1e-12+tedge} {vdd} {tstart+tper/2} {vdd} {tstart+tper/2+tedge} 0)
xbref refs 0 0 vdda vdda ref sky130_fd_sc_hd__buf_2
xbdiv divs 0 0 vdda vdda div sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
* cal_force stays low throughout, because a held vint would otherwise pull the tap it is switched to.
vcal calf 0 0
xpfd vdd 0 en ref div up upb dn dnb pfd
xprop vdd 0 en up upb dn dnb icp t0 t1 t2 t3 t4 calf vcm vprop iint pump_prop
xint vdd 0 en up upb dn dnb iint calf 0 0 tap_lo tap_mid tap_hi vint pump_int

* MEASUREMENT NODES
* vint is held by a source, whose current is the integral pump's net current. The 100 Ohm lets vint
* move a little, because the trapezoidal rule rings without end on a capacitor pinned by a source,
* and with Ci it passes a pump pulse's charge in well under the measured cycle.
* vcm and the ring return through sources too, so their currents add up to the proportional pump's.
rhold vint hold 100
vhold hold 0 {vwin*vdd/1.8}
vvcm vcm 0 {vdd/2}

* VCO CONTROL LOADS
* The VCO core, with its three stages' varactors. Every other terminal of the core is
* held at the ring nodes' mean, so only the varactors conduct. In lock the ring runs exactly N cycles a
* reference period, so the charge that its swing moves through the varactors sums to zero over the
* measured cycle, and a driven ring would add only time steps. The integral varactors return their
* charge as vint settles back, which leaves the proportional varactors' charge in vring.
vring ring 0 {vdd/2}
xcore ring ring ring ring ring ring ring ring ring vint vprop ring ring ring ring ring vco_core
xruns 0 ring vint vprop vco_runs

* RP REPLICA
* Same geometry as Rp in pump_prop, measured with 0.1 V across it at vcm.
xrrep rra rrb 0 sky130_fd_pr__res_high_po w=1 l=122
vra rra 0 {vdd/2+0.05}
vrb rrb 0 {vdd/2-0.05}

.control
set wr_singlescale
shell rm -f pfdcp_charge.txt

* SWEEP
* Two offsets at each window point and at codes 0 and 31, each a fresh transient of the same sample.
* The middle of the window gets a third offset, 0 ps, which splits the slope into the up and down
* currents. Offsets are listed plus 80 ps, because compose reads "80 -80" as a difference.
compose windows values 0.5 0.5 0.9 0.9 0.9 1.3 1.3
compose offsets values 0 160 0 80 160 0 160
foreach cb 0 31
  let index = 0
  while index < length(windows)
    let vw = windows[index]
    let to = offsets[index] - 80
    alterparam code = $cb
    alterparam vwin = $&vw
    alterparam toff = $&to
    reset
    * A whole reference period from 3 ns, because the integral pump's current from 10 ns to the end
    * is still worth up to 5 ps of offset at code 31. The cap bounds the step on that tail.
    tran 10p 23n 0 200p

    let half = v(vdd)[0]/2
    meas tran qint integ i(vhold) from=3n to=23n
    meas tran qcm integ i(vvcm) from=3n to=23n
    meas tran qring integ i(vring) from=3n to=23n
    meas tran irep avg i(vra) from=3n to=23n
    meas tran wup trig v(up) val=$&half td=3n rise=1 targ v(up) val=$&half td=3n fall=1
    meas tran wdn trig v(dn) val=$&half td=3n rise=1 targ v(dn) val=$&half td=3n fall=1
    meas tran skew trig v(dn) val=$&half td=3n rise=1 targ v(up) val=$&half td=3n rise=1
    meas tran skewb trig v(dnb) val=$&half td=3n fall=1 targ v(upb) val=$&half td=3n fall=1
    meas tran ivdd avg i(vsup) from=3n to=23n
    let qprop = qcm + qring
    let rrep = -0.1/irep
    let pwr = -ivdd*v(vdd)[0]
    let period = 20e-9
    echo "point code=$cb vwin=$&vw toff_ps=$&to q_int=$&qint q_prop=$&qprop rp=$&rrep w_up=$&wup w_dn=$&wdn skew=$&skew skew_b=$&skewb p_supply=$&pwr period=$&period" >> pfdcp_charge.txt
    destroy all
    let index = index + 1
  end
end

* CPU TIME
* rusage prints only the elapsed time in this build, so ngspice's CPU time is read from /proc.
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().split(); pid = os.getppid(); pid = pid if stat(pid)[1] == '(ngspice)' else int(stat(pid)[3]); fields = stat(pid); print('cpu_s = %.1f' % ((int(fields[13]) + int(fields[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
