divshort: divider chain and output buffer at fixed input frequencies

.options method=trap
.param fin=2.9e9

* SUPPLIES
vdd vdd 0 {vdd}
vdiv16 vdiv16 0 {vdd}
vdiv18 vdiv18 0 {vdd}
vdiv20 vdiv20 0 {vdd}
vbuf16 vbuf16 0 {vdd}
vbuf18 vbuf18 0 {vdd}
vbuf20 vbuf20 0 {vdd}

* INPUT
* Edges of a tenth of the period, sharpened to a ring-tap shape by two kit inverters in each lane.
vsrc src 0 pulse(0 {vdd} 0 {0.1/fin} {0.1/fin} {0.4/fin} {1/fin})

* ONE LANE
* The tap stand-in drives div2_tspc and outbuf through 0 V sources that measure their input charge.
.subckt lane vdd vdiv vbuf src nsel0 nsel1 fdiv clk
xdrv src 0 0 vdd vdd srcb sky130_fd_sc_hd__inv_4
xtap srcb 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
vsense_div in in_div 0
vsense_buf in in_buf 0
xdiv2 vdiv 0 in_div half div2_tspc
xdiv8910 vdiv 0 half nsel0 nsel1 fdiv div8910_tspc
xpfd fdiv 0 0 vdd vdd fdivb sky130_fd_sc_hd__inv_1
xbuf vbuf 0 in_buf clk outbuf
cload clk 0 200f
.ends

xlane16 vdd vdiv16 vbuf16 src 0 0 fdiv16 clk16 lane
xlane18 vdd vdiv18 vbuf18 src vdd 0 fdiv18 clk18 lane
xlane20 vdd vdiv20 vbuf20 src 0 vdd fdiv20 clk20 lane

.control
let miscounts = 0
let duty_min = 100
let duty_max = 0
let settle = 40
let periods = 3

* COUNTING
* Each lane settles for a fixed count of input periods, and then each of the next three fdiv
* periods must be exactly N input periods long. A missing edge voids the measure and the run.
foreach freq 2.9e9 0.35e9
  alterparam fin = $freq
  reset
  let tin = 1/$freq
  let tstop = (settle + (periods + 2)*20)*tin
  let tstep = tin/60
  tran $&tstep $&tstop
  let vsup = v(vdd)[0]
  let vmid = vsup/2
  let tsettle = settle*tin
  foreach n 16 18 20
    let start = tsettle
    let k = 0
    while k < periods
      let edge = -1
      let next = -1
      let drop = -1
      meas tran edge when v(fdiv$n)=$&vmid rise=1 td=$&start
      let after = edge + tin/4
      meas tran next when v(fdiv$n)=$&vmid rise=1 td=$&after
      meas tran drop when v(fdiv$n)=$&vmid fall=1 td=$&edge
      let count = (next - edge)/tin
      if edge < 0 or next < 0 or abs(count - $n) > 0.5
        let miscounts = miscounts + 1
      end
      let duty = 100*(drop - edge)/(next - edge)
      if duty < duty_min
        let duty_min = duty
      end
      if duty > duty_max
        let duty_max = duty
      end
      echo divshort case fin $freq N $n period $&count duty $&duty
      let start = after
      let k = k + 1
    end
  end
end

* POWER AT 1 GHZ
alterparam fin = 1e9
reset
let tin = 1e-9
let tstop = (settle + 3*20 + 10)*tin
let tstep = tin/100
tran $&tstep $&tstop
let vsup = v(vdd)[0]
let vmid = vsup/2
let tsettle = settle*tin
meas tran first when v(fdiv20)=$&vmid rise=1 td=$&tsettle
let tend = first + 40*tin
meas tran idiv avg i(vdiv20) from=$&first to=$&tend
meas tran ibuf avg i(vbuf20) from=$&first to=$&tend
let div_power = -1000*idiv*vsup
let buf_power = -1000*ibuf*vsup

* OUTPUT EDGES
let vlo = 0.1*vsup
let vhi = 0.9*vsup
meas tran t_rise trig v(clk20) val=$&vlo rise=1 td=$&first targ v(clk20) val=$&vhi rise=1 td=$&first
meas tran t_fall trig v(clk20) val=$&vhi fall=1 td=$&first targ v(clk20) val=$&vlo fall=1 td=$&first

let rise_ps = 1e12*t_rise
let fall_ps = 1e12*t_fall

* INPUT CAPACITANCE
* Charge drawn from the tap over one rising and one falling edge of each div2 state, over the swing.
let qdiv = 0
let qbuf = 0
let k = 0
while k < 4
  let center = -1
  meas tran center when v(xlane20.in)=$&vmid cross=1 td=$&first
  let from = center - tin/4
  let to = center + tin/4
  meas tran qd integ i(v.xlane20.vsense_div) from=$&from to=$&to
  meas tran qb integ i(v.xlane20.vsense_buf) from=$&from to=$&to
  let qdiv = qdiv + abs(qd)
  let qbuf = qbuf + abs(qb)
  let first = center + tin/4
  let k = k + 1
end
let div2_cin = 1e15*qdiv/4/vsup
let outbuf_cin = 1e15*qbuf/4/vsup

* FIGURES
echo miscounts = $&miscounts
echo duty_min_pct = $&duty_min
echo duty_max_pct = $&duty_max
echo div_power_mw = $&div_power
echo outbuf_power_mw = $&buf_power
echo outbuf_rise_ps = $&rise_ps
echo outbuf_fall_ps = $&fall_ps
echo div2_cin_ff = $&div2_cin
echo outbuf_cin_ff = $&outbuf_cin
.endc

.end
