picklock fractional divider bench: div_mmd from an ideal clock through a modulus sequence

.options method=trap
.include ../spice/div_mmd.spice
.param fin=2.9e9 fixed=0

* SUPPLIES
* The divider has its own source, so that its power can be read apart from the bench's cells.
vsup vdd 0 {vdd}
vmmd vmmd 0 {vdd}

* INPUT
* An ideal clock with 60 ps edges. The 0 V source measures the charge drawn by the buffer.
vclk clk 0 pulse(0 {vdd} 0 60p 60p {0.5/fin - 60p} {1/fin})
vsense clk vco 0
venable frac_en 0 {vdd}

* DIVIDER AND LOADS
xbuffer vmmd 0 vco frac_en clock mmd_buffer
xdut vmmd 0 clock frac_en mod0 mod1 mod2 mod3 mod4 fdiv_frac div_mmd
xmux 0 fdiv_frac vdd 0 0 vdd vdd fdiv sky130_fd_sc_hd__mux2_1
xlogic fdiv 0 0 vdd vdd fdiv_load sky130_fd_sc_hd__inv_1

* MODULUS SEQUENCER
* An ideal master-slave pair counts the falls of fdiv_frac. The master takes count + 1 while
* fdiv_frac is high, and the slave follows it through a buffer once fdiv_frac falls, about
* 200 ps late through its 300 ps time constant, which stands in for the logic's clock-to-out.
.model swmaster sw vt={vdd/2} vh=0.1 ron=1k roff=1e12
.model swslave sw vt={-vdd/2} vh=0.1 ron=3k roff=1e12
bnext next 0 v = floor(v(slave) + 0.5) + 1
smaster master next fdiv_frac 0 swmaster
cmaster master 0 100f
ehold held 0 master 0 1
sslave slave held 0 fdiv_frac swslave
cslave slave 0 100f
bcount count 0 v = floor(v(slave) + 0.5)
.ic v(master)=0 v(slave)=0

* MODULUS TABLE
* Two cycles at 18, every modulus from 12 to 31, the modulator's largest steps (15 <-> 22),
* the crossings between 15 and 16 and from 12 to 31 and back, and two cycles at 18.
bmodulus modulus 0 v = {fixed} > 0 ? {fixed} : pwl(v(count),
+ -1,18, 1.5,18, 1.5,12, 2.5,12, 2.5,13, 3.5,13, 3.5,14, 4.5,14,
+ 4.5,15, 5.5,15, 5.5,16, 6.5,16, 6.5,17, 7.5,17, 7.5,18, 8.5,18,
+ 8.5,19, 9.5,19, 9.5,20, 10.5,20, 10.5,21, 11.5,21, 11.5,22, 12.5,22,
+ 12.5,23, 13.5,23, 13.5,24, 14.5,24, 14.5,25, 15.5,25, 15.5,26, 16.5,26,
+ 16.5,27, 17.5,27, 17.5,28, 18.5,28, 18.5,29, 19.5,29, 19.5,30, 20.5,30,
+ 20.5,31, 21.5,31, 21.5,15, 22.5,15, 22.5,22, 23.5,22, 23.5,15, 24.5,15,
+ 24.5,22, 25.5,22, 25.5,16, 26.5,16, 26.5,15, 27.5,15, 27.5,12, 28.5,12,
+ 28.5,31, 29.5,31, 29.5,12, 30.5,12, 30.5,18, 43,18)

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
let miscounts = 0
let counted = 0
let duty_min = 100
let duty_max = 0
let skip = 2
let last = 31

* COUNTING
* Every fdiv_frac period from the third entry of the table on must last the modulus that was
* presented before its rising edge. A missing edge stops the run with an error.
* The operating point is skipped, because the ideal counter's rounding stalls it.
* ss, the only corner at 1.71 V, is run at 1.5 GHz, above its fastest VCO setting of 1.19 GHz.
* At tt, 2.9 GHz is twice the fastest VCO setting (1.43 GHz); there the moduli with p0 high and
* p1 low count one long, an open miss of the design aim (Design failures).
tran 1p 2p 0 1p uic
set fast = 2.9e9
if v(vdd)[0] < 1.75
  set fast = 1.5e9
end
foreach freq $fast 0.33e9
  alterparam fin = $freq
  alterparam fixed = 0
  reset
  let tin = 1/$freq
  let tstop = 720*tin
  let tstep = tin/16
  if $freq < 1e9
    let tstep = tin/8
  end
  tran $&tstep $&tstop 0 $&tstep uic
  let tin = 1/$freq
  let vmid = v(vdd)[0]/2
  let k = 1
  let index = 0
  while index < last
    let rise1 = -1
    let rise2 = -1
    let fall = -1
    meas tran rise1 when v(fdiv_frac)=$&vmid rise=$&k
    let next = k + 1
    meas tran rise2 when v(fdiv_frac)=$&vmid rise=$&next
    meas tran fall when v(fdiv_frac)=$&vmid fall=1 td=$&rise1
    if rise1 < 0 or rise2 < 0 or fall < 0
      echo "error: fdiv_frac stops after $&k rises at $freq Hz"
      quit 1
    end
    meas tran index find v(count) at=$&rise1
    meas tran expected find v(modulus) at=$&rise1
    let span = (rise2 - rise1)/tin
    let duty = 100*(fall - rise1)/(rise2 - rise1)
    if index >= skip
      let counted = counted + 1
      if abs(span - expected) > 0.5
        let miscounts = miscounts + 1
      end
      if duty < duty_min
        let duty_min = duty
      end
      if duty > duty_max
        let duty_max = duty
      end
      echo mmd case fin $freq modulus $&expected length $&span duty $&duty
    end
    let k = k + 1
  end
end

* POWER AT 1 GHZ
alterparam fin = 1e9
alterparam fixed = 18
reset
let tin = 1e-9
let tstop = 120*tin
let tstep = tin/16
tran $&tstep $&tstop 0 $&tstep uic
let tin = 1e-9
let vsup = v(vdd)[0]
let vmid = vsup/2
let settle = 40*tin
meas tran first when v(fdiv_frac)=$&vmid rise=1 td=$&settle
let tend = first + 72*tin
meas tran immd avg i(vmmd) from=$&first to=$&tend
let mmd_power = -1000*immd*vsup

* INPUT CAPACITANCE
* Charge drawn from the clock over four edges, over the swing.
let charge = 0
let k = 0
while k < 4
  meas tran center when v(vco)=$&vmid cross=1 td=$&first
  let from = center - tin/4
  let to = center + tin/4
  meas tran edge integ i(vsense) from=$&from to=$&to
  let charge = charge + abs(edge)
  let first = center + tin/4
  let k = k + 1
end
let cin = 1e15*charge/4/vsup

* FIGURES
echo counted = $&counted
echo miscounts = $&miscounts
echo duty_min_pct = $&duty_min
echo duty_max_pct = $&duty_max
echo mmd_power_mw = $&mmd_power
echo mmd_cin_ff = $&cin
.endc

.end
