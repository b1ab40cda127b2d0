picklock vco_core bench: band 0 at the high tap and band 63 at the low tap of the drawn core with its real loads

* Newton can overshoot on the kit varactor's internal well node until its cosh
* overflows. Damping the trapezoidal rule a little (xmu below 0.5) makes that rarer.
.options method=trap xmu=0.4
.csparam vsup={vdd}
.include ../spice/bias.spice
.include ../spice/div2_tspc.spice
.include ../spice/outbuf.spice
.include ../spice/mmd_buffer.spice

* SUPPLIES
* vcore feeds vco_core alone, so its current gives the block's power.
vsup vdd 0 {vdd}
vcore vddc 0 {vdd}
rh1 vdd half 100k
rh2 half 0 100k

* ENABLE
* The ring rests with the NAND output high. The node set starts Newton there.
ven enin 0 pulse(0 {vdd} 0.2n 50p 50p 1 2)
ren enin en_vco 1k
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
* The bias block sources iai and gives the window taps and vcm. Its icp output
* sinks into a diode as the pump's would.
ren_bias vdd en_bias 1k
xbias vdd 0 en_bias iai_out icp vcm_bias vtap_lo vtap_mid vtap_hi bias
viai iai_out iai 0
xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DEVICE UNDER TEST
xdut vddc 0 en_vco band0 band1 band2 band3 band4 band5 vint vprop iai ph1 ph2 ph3 vco vco_core

* LOAD
* The first stages of both dividers and the output buffer, with the estimated run from the
* tap to them. The divider's own output sees the prescaler's three clock pins, and the
* fractional divider's buffer is held off as in integer mode.
ctap vco 0 6f
xdiv2 vdd 0 vco half_rate div2_tspc
xmmd_buffer vdd 0 vco 0 mmd_clock mmd_buffer
cpre half_rate 0 10f
xout vdd 0 vco clk_out outbuf
cload clk_out 0 200f

.control
set nset = 2
set ncount = 4
set period = 1e-9

* TAPS
op
let tap = v(vtap_lo)
set vlo = "$&tap"
let tap = v(vtap_hi)
set vhi = "$&tap"
let tap = v(vcm_bias)
set vcm = "$&tap"
destroy all
alter vvcm dc = $vcm
let last = $nset + $ncount
set last = "$&last"

* JOBS
* Band 0 at the high tap first, then band 63 at the low tap. A run too short for
* the last edge is repeated with twice the time, and one that finds the ring much
* faster than guessed is repeated at the finer step, so every figure comes from 45
* steps a period or more. Edges are counted before any measure.
set job = 0
while $job < 2
  if $job = 0
    set vi = $vhi
    set vb = 0
  else
    set vi = $vlo
    let high = vsup
    set vb = "$&high"
  end
  alter vvint dc = $vi
  alter vb0 dc = $vb
  alter vb1 dc = $vb
  alter vb2 dc = $vb
  alter vb3 dc = $vb
  alter vb4 dc = $vb
  alter vb5 dc = $vb

  set try = 0
  set ok = 0
  while $try < 5
    let tstop = 0.5e-9 + ($nset + $ncount + 1) * $period * 1.08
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
        set fjob = "$&fm"
        set pjob = "$&pw"
      end
      set period = "$&pm"
    else
      let p2 = 2 * $period
      set period = "$&p2"
    end
    destroy all
    if $ok = 1
      break
    end
    let t2 = $try + 1
    set try = "$&t2"
  end
  if $ok = 0
    echo "error: no oscillation in job $job at vint $vi"
    quit 1
  end
  if $job = 0
    set f0 = $fjob
    set p0 = $pjob
  else
    set f63 = $fjob
    set p63 = $pjob
  end
  let j2 = $job + 1
  set job = "$&j2"
end

echo vtap_hi_v = $vhi
echo vtap_lo_v = $vlo
echo f_band0_high_mhz = $f0
echo p_core_band0_mw = $p0
echo f_band63_low_mhz = $f63
echo p_core_band63_mw = $p63
.endc
.end
