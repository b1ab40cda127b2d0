pfdcp: PFD and charge pumps, net charge per reference cycle against input offset
.include ../spice/vco_wires.spice
.options method=trap
* Find the operating point by source stepping alone, with 1 TOhm from every node to ground. Plain
* Newton iteration and gmin stepping both fail on this deck first, and their excursions, or a varactor's
* floating inner node at zero supply, overflow cosh() in the varactor model, which ngspice reports as
* an error.
.options noopiter gminsteps=0 rshunt=1e12

.param toff=0 code=0 vwin=0.9
.param tper=20n tedge=100p tstart=5n
.param wvar=50 lvar=1 ; one VCO control varactor per stage, about 70 fF at vcm

* SUPPLY AND BIAS
* The PFD and pumps have their own supply, so its current is theirs alone.
* icp comes from a 16 uA source with 10 MOhm across it. The bias block's icp is still settling
* 100 ns after its operating point, which is longer than this run.
vsup vdd 0 {vdd}
vaux vdda 0 {vdd}
ven en 0 {vdd}
iicp vdda icp 16u
ricp vdda icp 10meg
vtlo tap_lo 0 {vdd*0.5/1.8}
vtmid tap_mid 0 {vdd*0.9/1.8}
vthi tap_hi 0 {vdd*1.3/1.8}

* TRIM CODE
* Codes 0 and 31 only, so every bit follows the code.
vb0 t0 0 {vdd*code/31}
vb1 t1 0 {vdd*code/31}
vb2 t2 0 {vdd*code/31}
vb3 t3 0 {vdd*code/31}
vb4 t4 0 {vdd*code/31}

* CLOCKS
* A positive toff delays div, so the reference leads and up is the longer pulse.
vrefs refs 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
vdivs divs 0 pulse(0 {vdd} {tstart+toff*1e-12} {tedge} {tedge} {tper/2-tedge} {tper})
xbref refs 0 0 vdda vdda ref sky130_fd_sc_hd__buf_2
xbdiv divs 0 0 vdda vdda div sky130_fd_sc_hd__buf_2

* CAL RELEASE
* cal_force holds vprop at vcm through the operating point and is released before the first edge.
vcals cals 0 pulse({vdd} 0 2n {tedge} {tedge} 1 2)
xbcal cals 0 0 vdda vdda calf sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xpfd vdd 0 ref div up upb dn dnb pfd
xprop vdd 0 en up upb dn dnb icp t0 t1 t2 t3 t4 calf vcm vprop iint pump_prop
xint vdd 0 en up upb dn dnb iint calf 0 0 tap_lo tap_mid tap_hi vint pump_int

* MEASUREMENT NODES
* vint is held by a source, whose current is the integral pump's net current.
* The 1 kOhm lets vint move a few mV, because trap integration rings without end on a capacitor pinned by a source.
* vcm and the varactor gates return through sources too, so their currents add up to the proportional pump's.
rhold vint hold 1k
vhold hold 0 {vwin}
vvcm vcm 0 {vdd/2}
vgp gprop 0 {vdd/2}
vgi gint 0 {vdd/2}

* VCO CONTROL LOADS
xvp1 gprop vprop 0 sky130_fd_pr__cap_var_lvt w={wvar} l={lvar}
xvp2 gprop vprop 0 sky130_fd_pr__cap_var_lvt w={wvar} l={lvar}
xvp3 gprop vprop 0 sky130_fd_pr__cap_var_lvt w={wvar} l={lvar}
xvi1 gint vint 0 sky130_fd_pr__cap_var_lvt w={wvar} l={lvar}
xvi2 gint vint 0 sky130_fd_pr__cap_var_lvt w={wvar} l={lvar}
xvi3 gint vint 0 sky130_fd_pr__cap_var_lvt w={wvar} l={lvar}
xwires 0 gprop gprop gprop gprop vint vprop vco_wires

* RP REPLICA
* Same geometry as Rp in pump_prop, measured with 0.1 V across it at vcm.
xrrep rra rrb 0 sky130_fd_pr__res_high_po w=1 l=122
vra rra 0 {vdd/2+0.05}
vrb rrb 0 {vdd/2-0.05}

.control
set wr_singlescale
shell rm -f pfdcp_charge.txt

* SWEEP
* Three offsets at each window point and at codes 0 and 31, each a fresh transient of the same sample.
foreach cb 0 31
  foreach vw 0.5 0.9 1.3
    foreach to -100 0 100
      alterparam code = $cb
      alterparam vwin = $vw
      alterparam toff = $to
      reset
      tran 10p 36n 0 10p

      let half = v(vdd)[0]/2
      meas tran qint integ i(vhold) from=15n to=35n
      meas tran qcm integ i(vvcm) from=15n to=35n
      meas tran qgp integ i(vgp) from=15n to=35n
      meas tran irep avg i(vra) from=15n to=35n
      meas tran wup trig v(up) val=$&half td=15n rise=1 targ v(up) val=$&half td=15n fall=1
      meas tran wdn trig v(dn) val=$&half td=15n rise=1 targ v(dn) val=$&half td=15n fall=1
      meas tran ivdd avg i(vsup) from=15n to=35n
      meas tran tref trig v(ref) val=$&half td=5n rise=1 targ v(ref) val=$&half td=15n rise=1
      let qprop = qcm + qgp
      let rrep = -0.1/irep
      let pwr = -ivdd*v(vdd)[0]
      echo "point code=$cb vwin=$vw toff_ps=$to q_int=$&qint q_prop=$&qprop rp=$&rrep w_up=$&wup w_dn=$&wdn p_supply=$&pwr period=$&tref" >> pfdcp_charge.txt
      destroy all
    end
  end
end
.endc
.end
