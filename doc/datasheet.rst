picklock clock generator
========================

picklock multiplies a 50 MHz reference by N = 16, 18 or 20 to give an 800, 900 or 1000 MHz clock on SKY130, at 1.8 V ±5% from -40 to 125 °C.
It is a dual-path charge-pump PLL.
The oscillator is a three-stage ring of two inverter stages and a NAND stage, whose second input is the start-up enable.
Every stage node carries a 6-bit MIM band bank, an integral and a proportional MOS varactor, and a gyrator-C active inductor, which adds inductive peaking so that the ring reaches its band with less drive.
The proportional pump drives Rp in parallel with Cp from a trimmed current DAC, and the integral pump charges Ci with a quarter of that current, mirrored from the same DAC, so the loop zero does not move with the trim.
A small controller (picklock_ctrl) starts the blocks, searches the band, trims the proportional gain from the measured VCO gain, and watches lock and the reference.
The C bring-up code in sw/ drives the controller through its registers.

.. code-block:: text

    ref_in --> pfd --> pump_int  --vint--> vco_core (3 stages, bank, varactors, --> outbuf --> clk_out
                 ^     pump_prop --vprop->  active inductors)
                 |                                  |
    fdiv <-- div8910_tspc <-- div2_tspc <-----------+
    bias: beta multiplier, pump reference, vcm and window taps, active-inductor current
    picklock_ctrl: sequencer, band search, gain trim, lock and reference-loss detect, registers

Pins
----

The analog macro:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - vdd, vss
     - supply
     - 1.8 V ±5%
   * - ref_in
     - input
     - 50 MHz reference
   * - clk_out
     - output
     - 800 to 1000 MHz clock, rated into 200 fF
   * - fdiv
     - output
     - divider output to the controller, f_vco/N
   * - en_bias, en_vco, en_pump
     - input
     - start-up enables, raised in that order by the sequencer. en_pump low also holds the PFD reset.
   * - band[5:0]
     - input
     - band code, 0 is the fastest band
   * - nsel[1:0]
     - input
     - divide ratio (0 for N = 16, 1 for 18, 2 for 20)
   * - iptrim[4:0]
     - input
     - proportional pump current, Ip = Iu × (8 + code), with Iu·Rp about 0.16 V at 1.8 V
   * - cal_force
     - input
     - holds vint at the tap chosen by cal_tap and vprop at vcm while the controller counts
   * - cal_tap[1:0]
     - input
     - 0, 1 and 2 select 25/90, 45/90 and 65/90 of VDD (0.5, 0.9 and 1.3 V at 1.8 V)
   * - frac_en
     - input
     - fractional mode: fdiv from the multi-modulus divider; low holds that divider still and gates its clock off
   * - modulus[4:0]
     - input
     - the multi-modulus divider's modulus, 12 to 31, changed by the controller on the fall of fdiv and latched at the divider's next load point

The controller has three clocks.
ref_clk is the reference (20 ns), div_clk is fdiv (timed at 5.5 ns, the fastest VCO setting at N = 16), and pclk is the bus clock (10 ns).
The register block is in the pclk domain, so status can be read with no reference.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - ref_clk, div_clk, pclk
     - input
     - reference, fdiv and bus clocks
   * - rst_n
     - input
     - asynchronous reset, released synchronously in each domain
   * - psel, penable, pwrite, paddr[5:0], pwdata[31:0]
     - input
     - APB-style register bus
   * - prdata[31:0], pready
     - output
     - read data and ready
   * - en_bias, en_vco, en_pump, band[5:0], nsel[1:0], iptrim[4:0], cal_force, cal_tap[1:0]
     - output
     - to the analog macro pins of the same names
   * - frac_en, modulus[4:0]
     - output
     - fractional mode and the fractional divider's modulus, N_int + y, 12 to 31, to the analog macro pins of the same names
   * - irq
     - output
     - interrupt, from irq_status and irq_enable

Operation
---------

Writing enable with nsel starts the sequence.
The sequencer raises en_bias, waits 1 us, raises en_vco and waits 16 reference cycles.
It then searches the band in six binary steps with vint held at the middle tap, each counting fdiv edges over 64 reference cycles.
Two 256-cycle counts at the low and the high tap give the VCO gain, and the proportional code is the smallest with (8 + code)·(high - low) >= TRIM_K, clamped at 0 and 31.
The same counts check that the target lies inside the band's window, and the band moves one code when it does not.
vint is then left at the tap nearest the lock voltage, cal_force is released and en_pump rises.

Lock is declared after four 64-cycle windows with exactly 64 fdiv edges.
It is dropped after a window that is off by two or more, when the count error summed since lock reaches two edges, or when either reference detector fires.
The status register shows lock only while the reference is present.
Band and trim stay as calibrated while the loop runs and do not follow temperature.
A band calibrated at one end of the temperature range can miss the target at the other end, and does so at the slow and fast corners, which drops lock.
picklock_start must then be called again.
cal_fail is set when the second count still misses the window, or when the trim difference lies outside trim_bounds.
A reference detector that fires during a count restarts calibration.

In fractional mode (frac_en set in the fraction register) the controller drives frac_en and the modulus of the fractional divider, mod[4:0] = N_int + y.
The modulator ctrl_dsm is a MASH 1-1-1 of three 16-bit accumulators on the falling edge of fdiv, with y from -3 to +4. With the dither off, y sums to exactly 2F over the first 2^17 cycles from a start (a single 65536-cycle window reads F ± 1 from its end terms), and the dither raises the mean by half an LSB (0.42 ppm at 915 MHz).
The dither adds one LSB a cycle from a 23-bit LFSR (x^23 + x^18 + 1, fixed seed 0x1AC3E1) to the first accumulator.
The modulator starts from a cleared state at every change of the setting, and y reaches the modulus six fdiv cycles later.
With frac_en low the modulus stays at 16 + nint.
A change of frac_en, or of any other field while frac_en is set, sends a calibrating or running sequencer back to the band search with the pumps off, and nsel, TRIM_K and trim_bounds are read again.
The lock flag drops with it, so an enabled lock-lost interrupt fires.

Programming
-----------

.. list-table::
   :header-rows: 1

   * - nsel
     - N
     - clk_out with a 50 MHz reference
   * - 0
     - 16
     - 800 MHz
   * - 1
     - 18
     - 900 MHz
   * - 2
     - 20
     - 1000 MHz

The C library (sw/picklock.h, built by ``make sw`` into build/sw/libpicklock.so) reaches the registers through two callbacks that the caller supplies, so the same code runs on a SoC bus and in the testbench.

.. code-block:: c

    struct picklock_bus bus = { soc_read, soc_write, NULL };
    enum picklock_status status = picklock_start(&bus, 20, PICKLOCK_LOCK_POLLS);
    if (status != PICKLOCK_LOCKED)
        report(picklock_status_name(status));
    /* later, from a timer or the interrupt */
    status = picklock_check(&bus);

picklock_start reads ref_present first, at most 64 times, and returns PICKLOCK_NO_REFERENCE without writing anything when the reference is absent.
It writes nsel with enable low, waits for the sequencer to be idle, sets enable and polls for lock at most lock_polls times.
It returns PICKLOCK_LOCKED, PICKLOCK_CAL_FAILED, PICKLOCK_TIMED_OUT or PICKLOCK_BAD_ARGUMENT, and clears enable again after any failure once it has been set.
Every wait is bounded by a count of register reads, so the code never hangs.
A lock takes up to about 35 us from enable, and the default of 4096 polls covers at least 80 us with a 100 MHz bus clock.
picklock_check reports PICKLOCK_LOCK_LOST or PICKLOCK_NO_REFERENCE for a loss seen since the last call, and clears it.

picklock_set_frequency(&bus, hz, &hz_set) takes any frequency from 800 to 1000 MHz.
It rounds N = hz / 50 MHz to the nearest 1/65536, and a fraction that rounds up to 65536 becomes the next N_int.
N = 16, 18 or 20 exactly is set on the integer divider through nsel, with the fraction register back at its reset value.
Every other N is set in fractional mode with the dither on, by one write of the fraction register.
A running loop that enters or leaves fractional mode, or changes its fraction, calibrates again once and takes nsel with it, while a change between integer ratios alone is taken at the next picklock_start.
picklock_start's ratio sets only the integer divider, so from idle in fractional mode any of 16, 18 or 20 starts the sequence.
hz_set receives the frequency of the ratio written, to the nearest hertz (915 MHz gives F = 19661 and 915000153 Hz).
A frequency outside the range returns PICKLOCK_BAD_ARGUMENT with no register read or written, and 0 is returned otherwise.

Registers
---------

The register source is regs/picklock_regs.tcl.
regs/generate.tcl writes the controller's address decode (rtl/ctrl_regs_map.sv), the C header (sw/picklock_regs.h), the Python register map that the logic benches use (picklock/regs.py) and the table below (``make regs``).

.. include:: registers.rst

Fractional-N mode
-----------------

The fractional-N mode synthesises N = N_int + F/65536, with N_int from 16 to 19 and F from 0 to 65535, so any frequency from 800 to 1000 MHz in 763 Hz steps.
Integer mode keeps the integer divider: the fractional divider stands beside it, held still, and its buffer's load on the vco tap and the fdiv mux are in every integer figure below.
The mode is built in two parts. The first, with the fractional divider in the top, is built; the second, which scales the loop for the mode, is not.

.. list-table::
   :header-rows: 1

   * - Part
     - State
     - Run
   * - fraction register, ctrl_dsm and the restart on a new setting
     - built
     - logic bench, RTL: the modulator's sequence equal bit for bit to a reference MASH 1-1-1, its range, its sum over 2^17 cycles, F = 0, and mode changes while running
   * - picklock_set_frequency
     - built
     - C unit tests at 800, 900, 915 and 1000 MHz, at the carries and on input out of range
   * - div23_tspc, div_mmd, mmd_buffer and the fdiv mux in the top
     - built
     - fracdiv (extracted core, every other block as its schematic): 0 miscounts at tt, ss and ff over every modulus, the crossings, the steps, 16 cycles of the modulator's output and six starts; the timing below
   * - cold start at 915 MHz
     - runs, does not lock
     - logic bench with the event model, RTL: listed misses on the unscaled loop
   * - loop scaling, pump matching, fractional model figures and transistor loop
     - not built
     - 

Fractional divider
~~~~~~~~~~~~~~~~~~

div_mmd is a chain of four TSPC 2/3 cells (div23_tspc) with an extension that gives the moduli 12 to 31.
Its own buffer (mmd_buffer) takes it from the vco tap beside the integer divider, and a kit mux passes its output to fdiv when frac_en is high.
With frac_en low the buffer holds the chain's clock low and every cell is held statically, and the chain draws only leakage (idle_current_ua in fracdiv). The buffer's input stays on the tap as a load, which the vco rows include.
The last cell is also held while the extension leaves it out (moduli 12 to 15).

The cells stay held after frac_en rises until the chain's clock runs: two static kit flip-flops, reset while frac_en is low and clocked on the fall of the chain's clock, release them on the second fall. Software may therefore set fractional mode before it enables the PLL, with the ring still stopped.
fdiv first rises at the first load point after the release, so the first period of fdiv counts the modulus presented at the inputs.

The chain takes a new modulus once a cycle at its load point, the rise of end2 in the chain. Five kit latches, open while end2 is high, pass modulus[4:0] to the cells, and the bits set the period that starts there.
fdiv rises one input period after the load point, where a kit flip-flop clocked from the first cell's clock node retimes end2, so its rise lies one clock-to-output after a VCO edge at every modulus.
It falls with the last active cell's modout, which gives a high phase of 4 + 4·p2 + 2·p1 + p0 input periods from 16 to 31 and 4 + 2·p1 + p0 from 12 to 15. That is 25 to 48% duty over the modulator's moduli 13 to 23, and 17% at 24, the least.
The controller changes the modulus on the fall of fdiv, and the flow times its modulus outputs to the gap from that fall to the next load point.

fracdiv measures the loaded ring's tap at the fastest and slowest setting with short runs, then clocks the chain from a kit clock inverter at 0.95 of that period, at the ring's duty cycle and with edges no faster than the ring's, through every modulus, the crossings of 15/16 and 12/31 both ways and, at the fastest setting, the modulator's largest steps and the steps 15 to 17 and 18 to 16. A short run with the chain counting trims the inverter's duty cycle and reads its edges, and the sequence runs take at most a tenth of the fastest setting's period a step. The modulus bits change 2.4 to 2.5 ns after the fall of fdiv, the latest that the logic's timing allows. Sixteen cycles of the modulator's own output at N_int = 16 run on the ring, where the setup margin and the delay spread are read. The start runs raise frac_en 1 us before the clock starts and at four phases of a running clock's period, and a last run starts the cells from the state in which the chain before its start hold counted M - 1 at every period. Every period is counted between rises of fdiv from the first rise after frac_en rises.

.. list-table::
   :header-rows: 1

   * - Figure (fracdiv, extracted)
     - tt
     - ss
     - ff
   * - Fastest / slowest VCO setting, from the ring probes (MHz)
     - 1431 / 435.5
     - 1182 / 325.4
     - 1931 / 659.4
   * - Tap's duty cycle, fastest / slowest setting (%)
     - 54.3 / 53.2
     - 54.7 / 53.8
     - 55.8 / 55.0
   * - Miscounts over every run, both settings and the starts
     - 0 of 101
     - 0 of 101
     - 0 of 100
   * - Miscounts of the start runs, clock stopped 1 us and four phases
     - 0
     - 0
     - 0
   * - Periods of the forced start before it counts right
     - 1
     - 1
     - 0
   * - High phase at 12 / 16 / 23 / 31, least of both settings (input periods)
     - 4.05 / 4.05 / 10.31 / 10.30
     - 4.04 / 4.04 / 10.28 / 10.28
     - 4.06 / 4.06 / 10.39 / 10.39
   * - Least gap from the fall of fdiv to the next load point (input periods)
     - 6.79
     - 6.72
     - 6.86
   * - end2 ahead of the retiming clock edge, least, the modulator's cycles on the ring (ps)
     - 331.3
     - 377.8
     - 216.2
   * - Spread of fdiv's rise after its VCO edge, the modulator's cycles on the ring (ps)
     - 0.91
     - 0.98
     - 0.81
   * - Inverter's edges against the ring's, least ratio
     - 1.06
     - 1.05
     - 1.18
   * - Chain and buffer current with frac_en low, tap held low (uA)
     - 0.0039
     - 0.069
     - 0.0010

The high phase follows the formula within 0.07 input periods at the fastest setting. At the slowest setting the moduli with p2 high run about 0.7 input periods short of it, which moves only the fall, the edge the controller clocks on.
The dfxtp_1 that was the retiming flip-flop before the start hold has a setup for a rising D, from its Liberty at a 10 ps clock and a 0.1 ns data slew, of about 0.07 ns at tt, 0.24 ns at ss (1.60 V, 100 °C) and 0.04 ns at ff (1.95 V, -40 °C), which end2 would clear by at least 130 ps. The setup of the dfrtp_1 that replaced it has not been read from its Liberty.
The spread of fdiv's rise is read over the modulator's 16 cycles on the ring, moduli 14 to 19. The bench before this one ran the whole sequence on the ring, on the chain before its start hold, and read 12.6, 21.4 and 6.4 ps over every modulus. The event model of the fractional loop is to carry the larger figure until the new chain is read over every modulus on the ring.
These figures come from fracdiv in the CI run named under Runs.

Electrical characteristics
--------------------------

Limits are the specification's unless marked project.
The source column says whether a figure comes from the extracted VCO core with every other block as its schematic (extracted), from a bench without the core (schematic), from the phase-domain model fitted at the same corner on the extracted core (model), or from the RTL, and it names the bench.
Every figure comes from the CI run named under Runs below, except where that section says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source, bench
   * - Lowest frequency, band 63 at the low tap (MHz)
     - at most 800
     - 471.8
     - 347.4
     - 731.6
     - extracted, vco
   * - Highest frequency, band 0 at the high tap (MHz)
     - at least 1000
     - 1400.2
     - 1163.7
     - 1876.0
     - extracted, vco
   * - Band 0 at the high window tap, the core alone with its real next stages (MHz)
     - at least 1020
     - 1399.6
     - 1163.7
     - 1875.2
     - extracted, vco_core
   * - Smallest overlap of adjacent bands (%)
     - at least 1.5
     - 4.65
     - 2.12
     - 7.39
     - extracted, vco
   * - Extracted / bare schematic, band 0 at the high tap
     -  
     - 0.561
     - 0.551
     - 0.586
     - extracted and schematic, vco
   * - Extracted / bare schematic, band 63 at the low tap
     -  
     - 0.818
     - 0.820
     - 0.834
     - extracted and schematic, vco
   * - vcm (V)
     -  
     - 0.896
     - 0.851
     - 0.940
     - extracted, vco
   * - Bank ratio, f(band 0)/f(band 63)
     -  
     - 2.71
     - 3.16
     - 2.27
     - extracted, vco
   * - Integral tuning at band 0 / band 63 (%)
     -  
     - 14.9 / 6.5
     - 10.5 / 4.1
     - 18.5 / 9.4
     - extracted, vco
   * - Kp/Ki over nine bands
     -  
     - 0.39 to 0.44
     - 0.39 to 0.47
     - 0.39 to 0.42
     - extracted, vco
   * - VCO core power at band 32 (mW)
     -  
     - 5.52
     - 4.26
     - 7.63
     - extracted, vco
   * - Divider miscounts, fastest and slowest VCO setting, N = 16, 18, 20
     - 0
     - 0
     - 0
     - 0
     - extracted, divider
   * - Fastest / slowest VCO setting, from 12 and 24 ns probes (MHz)
     -  
     - 1431 / 435
     - 1182 / 325
     - 1933 / 658
     - extracted, divider
   * - fdiv duty, least / greatest (%)
     - 40 to 60, a design target
     - 44.9 / 51.5
     - 44.7 / 51.1
     - 45.0 / 52.0
     - extracted ring probes, divider
   * - Fractional divider miscounts over the modulus sequence and six starts, fastest and slowest VCO setting
     - 0
     - 0
     - 0
     - 0
     - extracted, fracdiv
   * - Static phase error (ps)
     - at most 100
     - 26.1
     - 29.3
     - 64.3
     - extracted, pfdcp
   * - Static phase error, worst of 16 mismatch samples (ps)
     - at most 100
     - 74.6
     - 69.0
     - 108.0
     - extracted, pfdcp (ss and ff outside CI)
   * - Static phase error over the 16 mismatch samples, least / mean / spread (ps, ps rms)
     - spread at most 8, a design review aim
     - 20.7 / 36.6 / 14.7
     - 20.9 / 43.3 / 15.0
     - 23.1 / 56.6 / 25.1
     - extracted, pfdcp (ss and ff outside CI)
   * - Integral pump up/down mismatch (%)
     -  
     - 4.5
     - 5.8
     - 3.6
     - extracted, pfdcp
   * - Skew at the pump switches, up after dn / upb after dnb, inputs together (ps)
     -  
     - 14.2 / -16.7
     - 23.3 / -31.9
     - 9.1 / -5.9
     - extracted, pfdcp
   * - Ip at codes 0 / 31 (uA)
     -  
     - 34.5 / 150.1
     - 33.9 / 148.1
     - 34.8 / 146.7
     - extracted, pfdcp
   * - Ip*Rp at codes 0 / 31 (V)
     -  
     - 1.38 / 6.00
     - 1.62 / 7.08
     - 1.16 / 4.92
     - extracted, pfdcp
   * - Ii/Ip at codes 0 / 31
     -  
     - 0.256 / 0.276
     - 0.260 / 0.278
     - 0.255 / 0.283
     - extracted, pfdcp
   * - PFD reset pulse (ps)
     -  
     - 252
     - 355
     - 188
     - extracted, pfdcp
   * - Initial phase error of the transistor loop (ps)
     - at least 1000
     - 1442
     - 1457
     - 1413
     - extracted, loop
   * - Locked phase error, largest deviation over the last 10 cycles (ps)
     - at most 50
     - 6.50
     - 2.22
     - 7.63
     - extracted, loop
   * - Locked mean phase error (ps)
     -  
     - -29.3
     - 36.9
     - -54.0
     - extracted, loop
   * - Model against transistors, largest difference a cycle (% of the step)
     - at most 20
     - 4.52
     - 1.97
     - 5.66
     - model and extracted, loop
   * - Power locked at 1000 MHz (mW)
     - at most 14 at tt
     - 7.37
     - 6.12
     - 9.48
     - extracted, loop
   * - Band / trim code of the loop run
     -  
     - 14 / 13
     - 5 / 17
     - 37 / 13
     - model, loop
   * - Loop run length from the model (reference cycles)
     - at most 90
     - 74
     - 81
     - 62
     - model, loop
   * - Reference spur at 1000 MHz, 20 cycles past the model's count (dBc)
     - at most -32 (stretch -35)
     - -55.66
     - -61.27
     - -51.99
     - extracted, loop
   * - Peak-to-peak TIE over the same 20 cycles (ps)
     - at most 20
     - 4.83
     - 4.70
     - 10.27
     - extracted, loop
   * - Window's mean phase error / drift (ps)
     -  
     - -20.2 / 3.0
     - 33.0 / -2.9
     - -35.6 / 16.9
     - extracted, loop
   * - Bandwidth after trim, open-loop unity-gain frequency, least / greatest over N (MHz)
     - 1.0 to 2.5
     - 1.53 / 1.65
     - 1.52 / 1.64
     - 1.54 / 1.65
     - model, bandwidth
   * - Phase margin after trim, least over N (deg)
     - at least 50
     - 60.1
     - 59.2
     - 59.5
     - model, bandwidth
   * - Trim codes chosen by the logic, N = 16 / 18 / 20
     -  
     - 16-17 / 13-15 / 13
     - 21-22 / 18-20 / 16-18
     - 18-20 / 16 / 14-15
     - model with the RTL, bandwidth
   * - Lock from cold start, worst of N and 8 phases (us)
     - at most 30
     - 23.08
     - 23.84
     - 22.20
     - model with the RTL, model
   * - Random jitter, 10 kHz to 25 MHz, an estimate (ps rms)
     - at most 12 at ss (stretch 9)
     - 4.73
     - 2.82
     - 4.95
     - model estimate, model
   * - C bring-up runs at N = 16, 18, 20 that did not report lock
     - 0
     - 0
     - 0
     - 0
     - C on the RTL in Verilator with the model, model
   * - C bring-up's report of an absent reference (us)
     - at most 100
     - 1.91
     - 1.91
     - 1.91
     - C on the RTL in Verilator with the model, model
   * - C bring-up's own cases failed (reference lost in lock, failing calibration, N changed after lock, of 7)
     -  
     - 0
     - 0
     - 0
     - C on the RTL in Verilator with the model, model
   * - Fresh fit against the committed parameter set, largest difference as a share of its tolerance
     - at most 1, or the bench fails (project)
     - 0
     - 0
     - 0
     - model, model
   * - Ring start after en_vco, from a cold supply (ns)
     - at most 20 (project)
     - 0.82
     - 1.03
     - 0.58
     - extracted, startup
   * - Ring settled within 0.5% after en_vco (ns)
     - at most 320 (project)
     - 89.8
     - 113.2
     - 6.2
     - extracted, startup
   * - Logic bench cases / failures / listed misses
     - at least 12 / 0
     - 36 / 0 / 3
     -  
     -  
     - RTL with the model, logic
   * - Fractional cold starts at 915 MHz on the unscaled loop, spread of the last 50 phase errors less the quantization term (ps)
     -  
     - 179.4
     - 136.8
     - 237.6
     - RTL with the model, logic (listed misses)
   * - Unknown logic outputs after reset
     - 0
     - 0
     -  
     -  
     - RTL, reset
   * - Drawn core area (um2)
     -  
     - 29 398
     -  
     -  
     - layout, vco_core
   * - Logic: route violations
     - 0
     - 0
     -  
     -  
     - stock OpenROAD flow, flow
   * - Logic: worst setup / hold slack at the slow corner (ns)
     - at least 0
     - 0.207 / 0.457
     -  
     -  
     - stock OpenROAD flow, flow
   * - Logic: worst setup / hold slack at the fast corner (ns)
     - at least 0
     - 2.588 / 0.097
     -  
     -  
     - stock OpenROAD flow, flow
   * - Logic: derate, early and late (%)
     - at least 5
     - 5
     -  
     -  
     - stock OpenROAD flow, flow
   * - Logic: ref_clk / div_clk / pclk period timed (ns)
     - at most 20 / 6.0 / 10
     - 20 / 5.5 / 10
     -  
     -  
     - stock OpenROAD flow, flow
   * - Logic: standard-cell area (um2) / cells / flip-flops
     -  
     - 35 907 / 4 316 / 656
     -  
     -  
     - stock OpenROAD flow, flow
   * - Logic: power at the slow / fast Liberty corner (mW)
     -  
     - 5.51 / 8.06
     -  
     -  
     - stock OpenROAD flow, flow

The ring's settling time is read against its last five-cycle frequency, which scatters by about 0.05%, while the ring still creeps by 0.02 to 0.05% in 40 ns near the 0.5% crossing, so the figure moves by tens of ns with where the run ends: the same tt record cut at 1.8 and at 2.0 us gave 64.8 and 181.5 ns (ngspice outside signoff, 24 December). The start-up bench stops once the frequency holds and leaves the fractional divider's held chain out, which moved the ring's frequency by at most 0.03% in any 40 ns window.

Random jitter
-------------

The random-jitter figure is the model bench's estimate from 10 kHz to 25 MHz.
The ring devices are taken through the impulse sensitivity function of the extracted ring, and the other sources through the loop's transfer to the output.
The divider and the PFD are not in the estimate.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
   * - Ring devices, through the impulse sensitivity function
     - 2.89
     - 2.45
     - 3.09
   * - Active-inductor bias currents
     - 3.62
     - 0.81
     - 3.79
   * - Pumps
     - 0.84
     - 1.01
     - 0.67
   * - Rp
     - 0.26
     - 0.28
     - 0.19
   * - Bias (vcm, pump reference)
     - 0.41
     - 0.44
     - 0.31
   * - Total, ps rms (limit at most 12 at ss, stretch 9)
     - 4.73
     - 2.82
     - 4.95

Crossings
---------

``make crossings`` runs each block's shortest bench once at the combinations that the specification's ranges allow beyond the three sign-off corners, with no mismatch samples, on the drawn core's extraction, and ``make margins`` runs the bandwidth bench there (signoff sim on commit 5ef2cc0, whose circuits are those of the final commit).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.71 V, -40 °C
     - ff, 1.71 V, 125 °C
     - ss, low passives
     - ff, high passives
   * - Lowest / highest frequency (MHz)
     - 316.4 / 1057
     - 567.6 / 1480
     - 465.7 / 1157
     - 566.3 / 1794
   * - Smallest band overlap (%)
     - 1.69
     - 8.67
     - 3.19
     - 5.42
   * - Divider miscounts
     - 0
     - 0
     - 0
     - 0
   * - Static phase error (ps)
     - 73.0
     - 62.7
     - 30.4
     - 65.2
   * - Ring start / settled after en_vco (ns)
     - 1.18 / 48.0
     - 0.72 / 53.4
     - 0.83 / 8.4
     - 0.68 / 7.6
   * - vint settled within 1 mV of the high tap (ns)
     - 93.5
     - 42.4
     - 46.3
     - 64.3
   * - Bandwidth after trim, open-loop unity-gain frequency, least / greatest over N (MHz)
     - 1.44 / 1.58
     - 1.52 / 1.63
     - 1.51 / 1.66
     - 1.52 / 1.62
   * - Phase margin after trim, least over N (deg)
     - 58.3
     - 61.1
     - 57.7
     - 59.2

Every row of the specification holds at every crossing. The vco, pfdcp, startup and taps figures come from an earlier ``make crossings``, in which the divider bench still carried the fractional divider and gave no figure for its row. The divider bench in its present form, clocked from the kit inverter at the ring's measured period, counted every period at all four crossings, with the inverter's edges 1.13 to 1.69 times the ring's (signoff sim of divider in benches/crossings.toml, 25 December). The fractional divider's start runs, with the clock stopped for 1 us under frac_en, frac_en rising at four phases and the forced start, counted every period at ss_cold and ff_hot_low, 15 and 16 periods, and the forced start counted right from its first and its second period (``make crossing/fracdiv_starts/ss_cold crossing/fracdiv_starts/ff_hot_low`` on commit 90d93b9, 25 December, extracted core). The whole target has not been rerun since the fractional divider joined the top.
At ss and -40 °C the smallest overlap, 1.69%, is under the plan's 2% target, and band 0 reaches 1057 MHz at the high tap.
The tap settles within 1 mV in 93.5 ns there, after the sequencer's 80 ns wait, which moves a 256-cycle count by a small part of an edge.

Area and power
--------------

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Power
   * - VCO core, drawn
     - 29 398 um2
     - 5.52 / 4.26 / 7.63 mW at band 32 at tt / ss / ff (vco bench, extracted)
   * - Analog blocks, locked at 1000 MHz
     -  
     - 7.37 / 6.12 / 9.48 mW at tt / ss / ff, at most 14 mW at tt (loop bench, extracted)
   * - picklock_ctrl
     - 35 907 um2 of standard cells on a 278.9 um square die, 4 316 cells of which 656 are flip-flops
     - 5.51 mW at the slow and 8.06 mW at the fast Liberty corner (flow bench, the timer's default activity)

Plots
-----

.. figure:: plots/vco_tuning_tt.png

   Tuning curves at tt, every band at the three window taps (``make vco``, extracted).

.. figure:: plots/lock_tt.png

   Lock transient of the transistor loop at tt after a 1.5 ns phase step, beside the event model from the same start (``make lock`` on commit a1d4c27, extracted).

.. figure:: plots/phase_noise_ss.png

   Phase noise at ss by source, the model bench's estimate (``make noise`` on commit a1d4c27, extracted, 2.63 ps rms).

.. figure:: plots/vco_core_layout.png

   The drawn VCO core (``make layout_plot``), three stages side by side with the band banks as MIM arrays over them.

Runs
----

The electrical table, the jitter table and the fractional divider's table come from the run of ``.ci/run`` on a clean clone of commit 33bd3f6 on eight cores (``signoff run -j 8``, 25 December, exit 0), the first on the core merged with the kit's own counts and the PFD held reset while en_pump is low. The worst and spread of the mismatch samples at ss and ff come from signoff sim pfdcp with its samples at those corners on the same circuits, outside CI. Each bench's log is under build/signoff/picklock/spec/BENCH/CORNER/ in that run. The logic's area and power come from the flow bench of the same run (the stock flow's reports under build/signoff/picklock/spec/flow/tt/orfs/).
The chain's own design bench, ``make mmd``, is not a CI bench. The figures from it in the design failures were run on 24 December, on the chain before its start hold.
The extracted/bare-schematic ratios come from the vco bench on the core's schematic with no wire loads inside the core (signoff sim vco at each corner, 22 December), and the tuning curves from ``make vco`` on the extraction; the VCO core has not changed since.
The crossings come from ``make crossings`` and ``make margins`` on commit 5ef2cc0, which has the circuits of 0b757ea and older parameter sets that neither target reads, before the core's merge with the kit's counts and the PFD's reset, and have not been run since. The lock and phase-noise plots come from ``make lock`` and ``make noise`` on commit a1d4c27, whose circuits, model and parameter sets are those of 0b757ea, and have not been drawn again on the merged core.
The spur and TIE come from the loop run's 20 reference cycles past the model's count, at the run's 20 ps step, which the step study at tt did not confirm (TIE 7.32, 5.94 and 3.61 ps and spur -57.67, -56.14 and -58.78 dBc at 20, 10 and 5 ps, from one preset on the parameter sets before the smaller Cp). The step study was not rerun.
