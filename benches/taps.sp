taps: window tap settling with the whole of Ci switched from one tap to another
.include ../spice/picklock.spice
.options method=trap noinit
.options noopiter
.nodeset v(vint)={vdd*25/90}

.param tstep_up=20n tstep_down=220n trelease=420n

* SUPPLY AND ENABLES
* The pump stays disabled, as it is while calibration counts.
vsup vdd 0 {vdd}
vaux vdda 0 {vdd}
ven en_bias 0 {vdd}
voff en_pump 0 0
riint iint 0 1meg

* CAL CONTROLS
* cal_tap goes from 0 (low tap) to 2 (high tap) and back, which moves only bit 1.
vt1s t1s 0 pwl(0 0 {tstep_up} 0 {tstep_up+100p} {vdd} {tstep_down} {vdd} {tstep_down+100p} 0)
vcfs cfs 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
xbt1 t1s 0 0 vdda vdda cal_tap1 sky130_fd_sc_hd__buf_2
xbcf cfs 0 0 vdda vdda cal_force sky130_fd_sc_hd__buf_2
vt0 cal_tap0 0 0

* DEVICE UNDER TEST
xbias vdd 0 en_bias iai icp vcm vtap_lo vtap_mid vtap_hi bias
xint vdd 0 en_pump up upb dn dnb iint cal_force cal_tap0 cal_tap1 vtap_lo vtap_mid vtap_hi vint pump_int
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* LOADS
* The bias block's current outputs go into diodes like the pump's and the VCO's. vint carries the
* three stages' varactors, with the ring nodes held at their mean as in the pfdcp bench.
xdiai iai iai 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vring ring 0 {vdd/2}
vvprop vprop 0 {vdd/2}
xcore ring ring ring ring ring ring ring ring ring vint vprop ring ring ring ring ring vco_core
xruns 0 ring vint vprop vco_runs

.control
tran 50p 600n 0 200p

* TAP VALUES
* The bias taps are read with the boost on before the first step and with it off at the end, and
* vint at the end of each hold, against 25/90 and 65/90 of VDD.
let lo_ideal = v(vdd)[0]*25/90
let hi_ideal = v(vdd)[0]*65/90
meas tran lo_boost find v(vtap_lo) at=19n
meas tran hi_boost find v(vtap_hi) at=19n
meas tran mid_boost find v(vtap_mid) at=19n
meas tran lo_plain find v(vtap_lo) at=599n
meas tran hi_plain find v(vtap_hi) at=599n
meas tran mid_plain find v(vtap_mid) at=599n
meas tran vcm_end find v(vcm) at=599n
let tap_lo_error_mv = 1000*(lo_boost - lo_ideal)
let tap_mid_error_mv = 1000*(mid_boost - v(vdd)[0]/2)
let tap_hi_error_mv = 1000*(hi_boost - hi_ideal)
let tap_lo_plain_error_mv = 1000*(lo_plain - lo_ideal)
let tap_mid_plain_error_mv = 1000*(mid_plain - v(vdd)[0]/2)
let tap_hi_plain_error_mv = 1000*(hi_plain - hi_ideal)
let vcm_error_mv = 1000*(vcm_end - v(vdd)[0]/2)
meas tran lo_rest find v(vint) at=19n
meas tran hi_rest find v(vint) at=219n
let cal_lo_error_mv = 1000*(lo_rest - lo_ideal)
let cal_hi_error_mv = 1000*(hi_rest - hi_ideal)
print tap_lo_error_mv tap_mid_error_mv tap_hi_error_mv
print tap_lo_plain_error_mv tap_mid_plain_error_mv tap_hi_plain_error_mv vcm_error_mv
print cal_lo_error_mv cal_hi_error_mv

* LOW TO HIGH
* The settling time is the last time that vint is 1 mV from its value at the end of the hold.
let up_band = hi_rest - 1m
meas tran up_last when v(vint)=$&up_band rise=last from=20n to=219n
meas tran up_10 find v(vint) at=30n
meas tran up_20 find v(vint) at=40n
meas tran up_40 find v(vint) at=60n
meas tran up_80 find v(vint) at=100n
let tap_settle_up_ns = (up_last - 20e-9)*1e9
let up_error_10ns_mv = 1000*(up_10 - hi_rest)
let up_error_20ns_mv = 1000*(up_20 - hi_rest)
let up_error_40ns_mv = 1000*(up_40 - hi_rest)
let up_error_80ns_mv = 1000*(up_80 - hi_rest)
print tap_settle_up_ns up_error_10ns_mv up_error_20ns_mv up_error_40ns_mv up_error_80ns_mv

* HIGH TO LOW
meas tran lo_end find v(vint) at=419n
let down_band = lo_end + 1m
meas tran down_last when v(vint)=$&down_band fall=last from=220n to=419n
meas tran down_10 find v(vint) at=230n
meas tran down_20 find v(vint) at=240n
meas tran down_40 find v(vint) at=260n
meas tran down_80 find v(vint) at=300n
let tap_settle_down_ns = (down_last - 220e-9)*1e9
let down_error_10ns_mv = 1000*(down_10 - lo_end)
let down_error_20ns_mv = 1000*(down_20 - lo_end)
let down_error_40ns_mv = 1000*(down_40 - lo_end)
let down_error_80ns_mv = 1000*(down_80 - lo_end)
print tap_settle_down_ns down_error_10ns_mv down_error_20ns_mv down_error_40ns_mv down_error_80ns_mv

* POWER WITH THE BOOST
meas tran iboost avg i(vsup) from=400n to=419n
meas tran iplain avg i(vsup) from=580n to=599n
let boost_ua = 1e6*(iplain - iboost)
print boost_ua
.endc
.end
