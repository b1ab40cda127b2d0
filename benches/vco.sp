picklock vco bench: band sweep at the bias taps, tuning gains and power of the loaded ring

* Newton can overshoot on the kit varactor's internal well node until its cosh
* overflows. Damping the trapezoidal rule a little (xmu below 0.5) makes that rarer.
.options method=trap xmu=0.4
* Every operating point needs gmin stepping, so the plain Newton pass that fails first is skipped.
.options noopiter
.csparam vsup={vdd}
.include ../spice/picklock.spice

* SUPPLIES
* vcore feeds vco_core alone, so its current gives the block's power.
vsup vdd 0 {vdd}
vcore vddc 0 {vdd}
rh1 vdd half 100k
rh2 half 0 100k

* ENABLE KICK
* The ring rests with the NAND output high. The node set starts Newton there,
* because a cold start can overshoot the varactors into a cosh overflow.
ven enin 0 pulse(0 {vdd} 0.2n 50p 50p 1 2)
xen enin 0 0 vdd vdd en_vco sky130_fd_sc_hd__buf_2
.nodeset v(ph1)=0 v(ph2)={vdd} v(ph3)={vdd}

* BAND CODE
vb0 b0in 0 0
vb1 b1in 0 0
vb2 b2in 0 0
vb3 b3in 0 0
vb4 b4in 0 0
vb5 b5in 0 0
rbb0 b0in band0 1k
rbb1 b1in band1 1k
rbb2 b2in band2 1k
rbb3 b3in band3 1k
rbb4 b4in band4 1k
rbb5 b5in band5 1k

* CONTROL VOLTAGES
vvint vintin 0 {vdd/2}
rint vintin vint 200
cint vint 0 1p
vvcm vcmin 0 {vdd/2}
rprop vcmin vprop 200
cprop vprop 0 1p

* BIAS
* The real bias block sources iai and gives the window taps and vcm that the
* runs below use. Its icp output sinks into a diode as the pump's would.
ren_bias vdd en_bias 1k
xbias vdd 0 en_bias iai_out icp vcm_bias vtap_lo vtap_mid vtap_hi bias
viai iai_out iai 0
xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DEVICE UNDER TEST
xdut vddc 0 en_vco band0 band1 band2 band3 band4 band5 vint vprop iai ph1 ph2 ph3 vco vco_core
xruns 0 vco vint vprop vco_runs

* LOAD
* The divider's own output sees the prescaler's three clock pins.
xdiv2 vdd 0 vco half_rate div2_tspc
xmmd_buffer vdd 0 vco 0 mmd_clock mmd_buffer
cpre half_rate 0 10f
xout vdd 0 vco clk_out outbuf
cload clk_out 0 200f

.control
set nset = 2
set ncount = 4
set period = 1e-9
set outfile = vco_freq.txt

* TAPS
op
let iai_ua = 1e6 * i(viai)
echo iai_ua = $&iai_ua
let tap = v(vtap_lo)
set vlo = "$&tap"
let tap = v(vtap_mid)
set vmid = "$&tap"
let tap = v(vtap_hi)
set vhi = "$&tap"
let tap = v(vcm_bias)
set vcm = "$&tap"
destroy all
echo "* band point vint_v vprop_v f_mhz p_mw" > $outfile
let last = $nset + $ncount
set last = "$&last"
set low_periods = ( )

* JOBS
* The bands are swept from 0 to 63 at the low tap and back from 63 to 0 at the high
* tap, so each run starts near the period of the one before. Every eighth band and
* band 63 then run at the middle tap with vprop at vcm and 0.1 V either side of it.
set job = 0
while $job < 155
  let j = $job
  set bounded = 0
  if j < 64
    let band = j
    set vi = $vlo
    set vp = $vcm
    set point = lo
  end
  if j > 63
    let band = 127 - j
    set vi = $vhi
    set vp = $vcm
    set point = hi
  end
  if j > 127
    let m = j - 128
    let i = floor(m / 3)
    let g = m - 3 * i
    let band = 8 * i - (i gt 7)
    let vpv = $vcm + 0.1 * (g - 1)
    set vi = $vmid
    set vp = "$&vpv"
    set point = mid
    if g = 0
      set point = kplo
      set bounded = 1
    end
    if g = 2
      set point = kphi
    end
  end
  set band = "$&band"
  alter vvint dc = $vi
  alter vvcm dc = $vp

  let vb = vsup * (band - 2 * floor(band / 2))
  alter vb0 dc = $&vb
  let vb = vsup * (floor(band / 2) - 2 * floor(band / 4))
  alter vb1 dc = $&vb
  let vb = vsup * (floor(band / 4) - 2 * floor(band / 8))
  alter vb2 dc = $&vb
  let vb = vsup * (floor(band / 8) - 2 * floor(band / 16))
  alter vb3 dc = $&vb
  let vb = vsup * (floor(band / 16) - 2 * floor(band / 32))
  alter vb4 dc = $&vb
  let vb = vsup * floor(band / 32)
  alter vb5 dc = $&vb

* RUN LENGTH
* The last edge comes before 0.85 ns plus 5.5 periods at every corner, and the
* run length allows for a period 8% over the guess. The guess is the last run's
* period, except at kplo, which follows a faster band. Its band's low tap run is
* slower still and bounds it.
  set bound = $period
  if $bounded = 1
    let index = band + 1
    set index = "$&index"
    let slower = $low_periods[$index]
    if slower > $period
      set bound = "$&slower"
    end
  end

* A run too short for the last edge is repeated with twice the time, and a run
* that finds the ring much faster than guessed is repeated at the finer step, so
* every figure comes from 45 steps a period or more. Edges are counted before any
* measure, so no measure can fail.
  set try = 0
  set ok = 0
  while $try < 5
    let tstop = 0.9e-9 + ($nset + $ncount - 0.5) * $bound * 1.08
    let tstep = $period / 50
    tran $&tstep $&tstop 0 $&tstep
    let above = v(vco) gt v(half)
    let points = length(above)
    let rises = above[1,points-1] gt above[0,points-2]
    let edges = mean(rises) * (points - 1)
    if edges > $last - 0.5
      meas tran ta when v(vco)=v(half) rise=$nset
      meas tran tb when v(vco)=v(half) rise=$last
      let pm = (tb - ta) / $ncount
      if pm > 0.9 * $period
        meas tran iavg avg i(vcore) from=$&ta to=$&tb
        set ok = 1
        let pw = -1e3 * vsup * iavg
        let fm = 1e-6 / pm
        echo $band $point $vi $vp $&fm $&pw >> $outfile
        if $job < 64
          set low_periods = ( $low_periods "$&pm" )
        end
      end
      set period = "$&pm"
      set bound = "$&pm"
    else
      let p2 = 2 * $period
      set period = "$&p2"
      let b2 = 2 * $bound
      set bound = "$&b2"
    end
    destroy all
    if $ok = 1
      break
    end
    let t2 = $try + 1
    set try = "$&t2"
  end
  if $ok = 0
    echo "error: no oscillation at band $band vint $vi vprop $vp"
    echo "error" >> $outfile
    quit 1
  end
  let j2 = $job + 1
  set job = "$&j2"
end

* CPU TIME
* rusage prints only the elapsed time in this build, so ngspice's CPU time is read from /proc.
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().split(); pid = os.getppid(); pid = pid if stat(pid)[1] == '(ngspice)' else int(stat(pid)[3]); fields = stat(pid); print('cpu_s = %.1f' % ((int(fields[13]) + int(fields[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
