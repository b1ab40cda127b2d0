picklock biascheck bench: bias currents, references, vcm ripple, start-up and power

.options method=trap

* SUPPLIES
* The bias block has its own supply source so that its current can be read alone.
vsup vdd 0 pwl(0 0 1u {vdd})
vbias vdd vddb 0

* ENABLE
ven enin 0 pwl(0 0 1.5u 0 1.5001u {vdd} 4.3u {vdd} 4.3001u 0)
xen enin 0 0 vdd vdd en_bias sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut vddb 0 en_bias iai icp vcm vtap_lo vtap_mid vtap_hi bias

* CURRENT LOADS
viai iai iai_load 0
xdiai iai_load iai_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vicp icp icp_load 0
xdicp icp_load icp_load 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgdac 0 icp_load 0 0 sky130_fd_pr__nfet_01v8 w=120 l=2 nf=10 ad=19.14 as=19.14 pd=135.19 ps=135.19 ; gates of the pump's DAC legs

* PROPORTIONAL PUMP LOAD
* Rp and Cp to vcm as in the pump, so that the whole charge of each pulse enters vcm at once.
xrp vcm vprop 0 sky130_fd_pr__res_high_po w=1 l=122
xcp vprop vcm sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
* A 0.95 ns top makes the mirror deliver 160 fC a pulse.
ipulse pdiode 0 pulse(0 160u 3u 100p 100p 0.95n 20n)
xmpd pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpo vpump pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
vpump vpump vprop 0

* WINDOW TAP LOADS
ctaplo vtap_lo 0 20f
ctapmid vtap_mid 0 20f
ctaphi vtap_hi 0 20f

* OUTPUT COMPLIANCE
* A second block drives its outputs into fixed voltages, 0.4 V and then 1.1 V.
xcomp vdd 0 en_bias iai_c icp_c vcm_c lo_c mid_c hi_c bias
vpin pin 0 pwl(0 0.4 2.5u 0.4 2.55u 1.1)
viaic iai_c pin 0
vicpc icp_c pin 0

* REPLICA READ-OUT
* A lone copy of the replica resistor, read at the corner's sheet resistance and temperature.
vrr rr 0 1
xrr rr 0 0 sky130_fd_pr__res_high_po w=1 l=122

.control
save all @m.xdiai.msky130_fd_pr__nfet_01v8[gm]
tran 0.1n 5u 0 0.2n

* SETTLED VALUES
meas tran vdd_v avg v(vdd) from=2.8u to=2.95u
meas tran iai_a avg i(viai) from=2.8u to=2.95u
meas tran icp_a avg i(vicp) from=2.8u to=2.95u
meas tran vcm_avg avg v(vcm) from=2.8u to=2.95u
meas tran lo_avg avg v(vtap_lo) from=2.8u to=2.95u
meas tran mid_avg avg v(vtap_mid) from=2.8u to=2.95u
meas tran hi_avg avg v(vtap_hi) from=2.8u to=2.95u
meas tran ibias_on avg i(vbias) from=2.5u to=2.95u
meas tran ibias_off avg i(vbias) from=1.3u to=1.45u
meas tran ibias_after avg i(vbias) from=4.8u to=5u
meas tran rr_i avg i(vrr) from=2.8u to=2.95u
meas tran gm_a avg @m.xdiai.msky130_fd_pr__nfet_01v8[gm] from=2.8u to=2.95u
meas tran iai_low avg i(viaic) from=2.4u to=2.5u
meas tran iai_high avg i(viaic) from=2.85u to=2.95u
meas tran icp_low avg i(vicpc) from=2.4u to=2.5u
meas tran icp_high avg i(vicpc) from=2.85u to=2.95u

* PUMP PULSES
meas tran vcm_top max v(vcm) from=3.6u to=4.2u
meas tran vcm_bottom min v(vcm) from=3.6u to=4.2u
meas tran vcm_loaded avg v(vcm) from=3.6u to=4.2u
meas tran pump_q integ i(vpump) from=3.99u to=4.01u

* START-UP
let half = 0.5*vdd_v
meas tran t_en when v(en_bias)=$&half rise=1
let band = 0.02*abs(iai_a)
let outside = abs(i(viai) - iai_a) gt band
let window = (time gt t_en) and (time lt 2.95u)
let t_last = vecmax(outside*window*time)
let vcm_band = 0.01*vcm_avg
let vcm_outside = abs(v(vcm) - vcm_avg) gt vcm_band
let t_vcm = vecmax(vcm_outside*window*time)

if iai_a < 1u
  echo "biascheck: iai did not start"
  quit 1
end
if t_last <= t_en
  echo "biascheck: iai settling not found"
  quit 1
end

let iai_ua = 1e6*iai_a
let icp_ua = 1e6*icp_a
let rrep = 1/abs(rr_i)
let iu_rp_v = icp_a/4*rrep
let vcm_v = vcm_avg
let vtap_lo_v = lo_avg
let vtap_mid_v = mid_avg
let vtap_hi_v = hi_avg
let vcm_ripple_mv = 1e3*(vcm_top - vcm_bottom)
let vcm_shift_mv = 1e3*(vcm_loaded - vcm_avg)
let bias_start_ns = 1e9*(t_last - t_en)
let bias_power_mw = 1e3*ibias_on*vdd_v
let off_current_ua = 1e6*max(ibias_off, ibias_after)
let rrep_kohm = 1e-3*rrep
let vcm_start_ns = 1e9*(t_vcm - t_en)
let iai_gm_us = 1e6*gm_a
let iai_low_ua = 1e6*iai_low
let iai_high_ua = 1e6*iai_high
let icp_low_ua = 1e6*icp_low
let icp_high_ua = 1e6*icp_high
let pump_charge_fc = 1e15*pump_q

echo "iai_ua = $&iai_ua"
echo "icp_ua = $&icp_ua"
echo "iu_rp_v = $&iu_rp_v"
echo "vcm_v = $&vcm_v"
echo "vtap_lo_v = $&vtap_lo_v"
echo "vtap_mid_v = $&vtap_mid_v"
echo "vtap_hi_v = $&vtap_hi_v"
echo "vcm_ripple_mv = $&vcm_ripple_mv"
echo "vcm_shift_mv = $&vcm_shift_mv"
echo "bias_start_ns = $&bias_start_ns"
echo "bias_power_mw = $&bias_power_mw"
echo "off_current_ua = $&off_current_ua"
echo "rrep_kohm = $&rrep_kohm"
echo "vcm_start_ns = $&vcm_start_ns"
echo "pump_charge_fc = $&pump_charge_fc"
echo "iai_gm_us = $&iai_gm_us"
echo "iai_low_ua = $&iai_low_ua"
echo "iai_high_ua = $&iai_high_ua"
echo "icp_low_ua = $&icp_low_ua"
echo "icp_high_ua = $&icp_high_ua"
.endc

.end
