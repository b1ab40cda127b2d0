# picklock

picklock is an integer-N clock generator for a system on chip on SKY130. It multiplies a 50 MHz reference by N = 16, 18 or 20 to give an 800, 900 or 1000 MHz clock, at 1.8 V ±5% from -40 to 125 °C. The loop is a dual-path charge-pump PLL. Its oscillator is a three-stage ring (two CMOS inverter stages and a NAND stage whose second input is the start-up enable) in which every stage node carries a 6-bit MIM band bank, an integral and a proportional MOS varactor, and a gyrator-C active inductor. The active inductor resonates with the node capacitance and adds inductive peaking, so the ring reaches its band at a given bank capacitance with less drive. A small controller in the reference domain starts the blocks, searches the band, trims the proportional gain from the measured VCO gain and watches lock and the reference.

```
 ref_in ──►┌─────┐ up/dn ┌────────────┐ vint ┌───────────────────────────┐ vco ┌────────┐
           │ pfd │──────►│ pump_int   │─────►│ vco_core                  │────►│ outbuf │──► clk_out
       ┌──►└─────┘──────►│ pump_prop  │─────►│ inv ─ inv ─ nand(en) ring │     └────────┘
       │                 │ + Rp‖Cp    │ vprop│ bank[5:0], 2 varactors,   │
       │                 └────────────┘      │ active inductor per stage │
       │   ┌──────────────┐  ┌──────────┐    └────────────┬──────────────┘
 fdiv ─┴───│ div8910_tspc │◄─│div2_tspc │◄────────────────┘
           └──────────────┘  └──────────┘
  bias: beta multiplier, V/R reference for the pumps, vcm and window taps, active-inductor current
  picklock_ctrl (SystemVerilog): sequencer, band search, gain trim, lock and reference-loss detect, registers
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 0936c33 with an empty HOME (`signoff run signoff/picklock.toml -j 8`, 8 cores), which simulates every bench at tt, ss and ff and leaves each run's log under build/signoff/picklock/spec. Transistor figures come from the schematic (transistors with junction areas and estimated wire loads). Model figures come from the phase-domain model fitted at the same corner in the same bench. None comes from an extracted layout yet. Limits are the specification's unless marked project, which are the project's own rows.

| Figure | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Lowest frequency, band 63 at the low tap (MHz) | at most 800 | 416.4 | 301.5 | 641.1 | schematic, vco |
| Highest frequency, band 0 at the high tap (MHz) | at least 1000 | 1900 | 1605 | 2452 | schematic, vco |
| Smallest overlap of adjacent bands (%) | at least 1.5 | 4.77 | 2.49 | 7.68 | schematic, vco |
| Low tap / high tap / vcm (V) | | 0.501 / 1.298 / 0.896 | 0.476 / 1.233 / 0.851 | 0.525 / 1.363 / 0.940 | schematic, vco |
| Bank ratio, f(band 0)/f(band 63) | | 4.09 | 4.97 | 3.29 | schematic, vco |
| Integral tuning at band 0 / band 63 (%) | | 22.3 / 6.3 | 15.6 / 3.9 | 28.3 / 9.5 | schematic, vco |
| Kp/Ki over nine bands | | 0.40 to 0.47 | 0.39 to 0.51 | 0.40 to 0.44 | schematic, vco |
| VCO core power at band 32 (mW) | | 3.91 | 3.06 | 5.40 | schematic, vco |
| Divider miscounts, fastest and slowest VCO setting, N = 16, 18, 20 | 0 | 0 | 0 | 0 | schematic, divider |
| Fastest / slowest VCO setting (MHz) | | 1976 / 390 | 1665 / 288 | 2570 / 585 | schematic, divider |
| fdiv duty, least / greatest (%) | 40 to 60, a design target | 44.6 / 51.2 | 44.6 / 51.0 | 44.8 / 51.7 | schematic, divider |
| Static phase error (ps) | at most 100 | 31.1 | 30.4 | 66.2 | schematic, pfdcp |
| Static phase error, worst of 16 mismatch samples (ps) | at most 100 | 58.9 | | | schematic, pfdcp |
| Integral pump up/down mismatch (%) | | 3.5 | 4.7 | 3.8 | schematic, pfdcp |
| Ip at codes 0 / 31 (uA) | | 34.6 / 153.7 | 34.5 / 152.8 | 35.2 / 151.2 | schematic, pfdcp |
| Ip*Rp at codes 0 / 31 (V) | | 1.39 / 6.15 | 1.65 / 7.30 | 1.18 / 5.07 | schematic, pfdcp |
| Ii/Ip at codes 0 / 31 | | 0.239 / 0.253 | 0.239 / 0.250 | 0.234 / 0.264 | schematic, pfdcp |
| PFD reset pulse (ps) | | 249 | 350 | 185 | schematic, pfdcp |
| Initial phase error of the transistor loop (ps) | at least 1000 | 1576 | 1609 | 1458 | schematic, loop |
| Locked phase error, largest deviation over the last 10 cycles (ps) | at most 50 | 8.49 | 7.84 | 8.19 | schematic, loop |
| Locked mean phase error (ps) | | -34.5 | 34.0 | -26.0 | schematic, loop |
| Model against transistors, largest difference a cycle (% of the step) | at most 20 | **22.41, unmet** | 9.66 | 8.71 | model and schematic, loop |
| Power locked at 1000 MHz (mW) | at most 14 at tt | 5.74 | 4.82 | 7.30 | schematic, loop |
| Band / trim code of the loop run | | 17 / 8 | 11 / 13 | 34 / 10 | model, loop |
| Loop run length from the model (reference cycles) | at most 90 | 69 | 78 | 63 | model, loop |
| Bandwidth after trim, least / greatest over N (MHz) | 1.0 to 2.5 | 1.54 / 1.65 | 1.49 / 1.60 | 1.53 / 1.68 | model, model |
| Phase margin after trim, least over N (deg) | at least 50 | 56.6 | 54.4 | 58.3 | model, model |
| Trim codes chosen by the logic, N = 16 / 18 / 20 | | 12-13 / 10-12 / 8-10 | 16 / 14-15 / 13-14 | 14-16 / 12-13 / 10-11 | model with the RTL, model |
| Lock from cold start, worst of N and 8 phases (us) | at most 30 | 22.58 | 22.76 | 22.16 | model with the RTL, model |
| Random jitter, 10 kHz to 25 MHz, an estimate (ps rms) | at most 12 at ss (stretch 9) | 7.86 | 4.22 | 5.65 | model estimate, model |
| Ring start after en_vco, from a cold supply (ns) | at most 20 (project) | 0.74 | 0.95 | 0.52 | schematic, startup |
| Ring settled within 0.5% after en_vco (ns) | at most 320 (project) | 83.4 | 122.1 | 13.9 | schematic, startup |
| Logic bench cases / failures | at least 12 / 0 | 23 / 0 | | | RTL with the model, logic |
| Unknown logic outputs after reset | 0 | 0 | | | RTL, reset |

The random-jitter row binds at ss only. Its breakdown by source, from the same runs, is below (ps rms). The divider and PFD are not in the estimate.

| Source | tt | ss | ff |
|---|---|---|---|
| Ring devices, through the impulse sensitivity function | 4.13 | 3.79 | 3.68 |
| Active-inductor bias currents | 6.58 | 1.33 | 4.21 |
| Pumps | 0.96 | 1.11 | 0.72 |
| Rp | 0.32 | 0.33 | 0.23 |
| Bias (vcm, pump reference) | 0.53 | 0.55 | 0.37 |
| Total | 7.86 | 4.22 | 5.65 |

At tt the active-inductor bias exceeds its 4 ps share of the plan's budget. Most of it comes from the beta multiplier and the filter resistor of the mirror gates, whose corner near 1.6 MHz lies inside the loop band.

![Lock transient at tt](doc/plots/lock_tt.png)

The plot shows a tt loop run (`signoff sim signoff/picklock.toml loop --corner tt`, schematic, on the circuits before the calibration ladder's last change, which reads 21.86% against the model): the phase error (fdiv less ref_in, one point a reference cycle) of the transistors beside the event model's response from the same start, and the control voltages. The ring is brought within 0.1% of 1000 MHz by open passes, the pumps run from the bias state, and the loop is closed by a 1.5 ns phase step of the reference once the ring has settled, with the divider leading.

![Phase noise at ss, an estimate](doc/plots/phase_noise_ss.png)

The phase noise plot is the model bench's estimate at ss (`signoff sim signoff/picklock.toml model --corner ss`, on the circuits before commit 5c9d354 changed the pumps, 3.63 ps rms then), by source. The CI run reads 4.22 ps at ss.

![VCO tuning at tt](doc/plots/vco_tuning_tt.png)

The tuning curves come from `make vco` at tt on the current circuits (schematic).

The taps bench (`make taps`, signoff sim at each corner, schematic, not a CI bench) shows vint settling within 1 mV of the high tap in 54.2, 69.7 and 40.6 ns at tt, ss and ff when the whole of Ci is switched from the low tap, inside the sequencer's 80 ns wait.

### CPU and wall time

The final CI run (`.ci/run` on a clean clone of 0936c33, 8 cores) took 30.6 minutes of wall time and 134.7 CPU-minutes (user and system time of the whole run). The spec check took 826 s of wall time and the three faults 993 s. The CPU of each bench below was read from /proc once a second for every process in its run folders, so runs shorter than a second (the reset test) are missing and the sum (129.9) is a little short of the total.

| Bench | CPU-minutes, three corners | Plan's budget |
|---|---|---|
| loop (fit, cold start, open passes, 63 to 78 cycles at 20 ps) | 37.5 | 55 |
| model (fit, jitter estimate, 24 cold starts with the RTL) | 22.6 | 20 |
| pfdcp, three corners and 16 mismatch samples | 21.3 | 20 |
| vco and divider | 12.0 | 15 |
| startup | 4.7 | 8 |
| logic and reset | 1.7 | 20 with the flow |
| faults: bandwidth_low, divider_counts, logic_bench | 23.5, 4.4, 2.1 | 30 |
| Total | 129.9 | 200 |

The model and pfdcp benches are a little over their lines of the plan's table, inside the total. The wall time is over the 30 minutes aimed at by 0.6 minutes.

### Crossings

`make crossings` runs each block's shortest bench once, outside CI, at the combinations that the specification's ranges allow beyond the three sign-off corners (benches/crossings.toml). The figures below are from signoff sim at each crossing with no mismatch samples, on the drawn core's extraction (commit f377b55 with the committed extraction, run on 22 December).

| Figure | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C | ss, low passives | ff, high passives |
|---|---|---|---|---|
| Lowest / highest frequency (MHz) | 316.4 / 1057 | 567.6 / 1480 | 465.7 / 1157 | 566.3 / 1794 |
| Smallest band overlap (%) | 1.69 | 8.67 | 3.19 | 5.42 |
| Divider miscounts | 0 | 0 | 0 | 0 |
| Static phase error (ps) | 73.2 | 62.1 | 29.1 | 67.3 |
| Ring start / settled after en_vco (ns) | 1.18 / 37.8 | 0.72 / 84.5 | 0.83 / 8.4 | 0.68 / 7.5 |
| vint settled within 1 mV of the high tap (ns) | 93.5 | 42.4 | 46.3 | 64.3 |

Every row of the specification holds at every crossing. At ss and -40 C two figures are thin: the smallest overlap, 1.69% against the specification's 1.5%, is under the plan's 2% target, and band 0 reaches 1057 MHz at the high tap, above the 1020 MHz that the window check's two-count margin needs at the sign-off corners. The tap settles within 1 mV in 93.5 ns there, after the sequencer's 80 ns wait, which moves a 256-cycle count by a small part of an edge against the window check's margin of two.

Two failures were found at the crossings on the schematic and mended, and both cases are in doc/failures.rst:
- The divider bench was voided at ss and -40 C by a cosh overflow of the varactor model in its operating point. The bench now holds the varactor gates and wells through the operating point.
- The static phase error at ff, 1.71 V and 125 C read 1308 ps, from the floating calibration ladder leaking into vint. The ladder is now held at VSS while cal_force is low.

## Calibration and start-up

The sequencer in picklock_ctrl raises en_bias, waits 1 us, raises en_vco and waits 16 reference cycles. It then searches the band in six binary steps with vint held at the middle tap, each counting fdiv edges over 64 reference cycles, and counts 256 cycles at the low and the high tap. The proportional code is the smallest with (8 + code)*(high - low) >= TRIM_K, clamped at 0 and 31. The same counts check that the target lies inside the band's window, and the band moves one code when it does not. vint is then left at the tap nearest the lock voltage, cal_force is released and en_pump rises. Lock is declared after four 64-cycle windows with exactly 64 edges, and dropped on a window off by two, on a summed error of two edges since lock, or when either reference detector fires.

The registers are on an APB-style bus in the pclk domain. The table below is written by `tclsh regs/generate.tcl table` from the register source regs/picklock_regs.tcl, which also generates the RTL's decode (rtl/ctrl_regs_map.sv).

| Register | Offset | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| control | 0x00 | enable | 0 | rw | 0 | 1 runs the start-up sequence; 0 returns to idle with every analog block off |
| control | 0x00 | nsel | 5:4 | rw | 2 | Divide ratio: 0 for N = 16, 1 for 18, 2 for 20; taken while idle |
| status | 0x04 | lock | 0 | ro | 0 | Loop locked, shown only while the reference is present |
| status | 0x04 | cal_fail | 1 | ro | 0 | Calibration failed: window check or trim difference out of bounds |
| status | 0x04 | ref_present | 2 | ro | 0 | Reference toggling, seen in the bus clock |
| status | 0x04 | ref_lost | 3 | ro | 0 | No reference edge in 16 divider cycles |
| status | 0x04 | busy | 4 | ro | 0 | Calibration in progress |
| status | 0x04 | state | 11:8 | ro | 0 | Sequencer state |
| band | 0x08 | band | 5:0 | ro | 32 | Band code, 0 is the fastest band |
| trim | 0x0c | iptrim | 4:0 | ro | 0 | Smallest code with (8 + code) * (high - low) >= TRIM_K, clamped to 0..31 |
| count_search | 0x10 | count | 11:0 | ro | 0 | fdiv edges in the last 64-cycle search window, target 64 |
| count_trim | 0x14 | low | 11:0 | ro | 0 | fdiv edges in 256 reference cycles at the low tap |
| count_trim | 0x14 | high | 27:16 | ro | 0 | fdiv edges in 256 reference cycles at the high tap |
| trim_bounds | 0x18 | min | 11:0 | rw | 4 | Least high - low trim difference of a good part |
| trim_bounds | 0x18 | max | 27:16 | rw | 160 | Greatest high - low trim difference of a good part |
| trim_k | 0x1c | k | 12:0 | rw | 624 | TRIM_K of the trim rule, centres fc on 1.6 MHz over the corners |
| irq_enable | 0x20 | lock_lost | 0 | rw | 0 | Interrupt on loss of lock |
| irq_enable | 0x20 | ref_lost | 1 | rw | 0 | Interrupt on loss of the reference |
| irq_status | 0x24 | lock_lost | 0 | w1c | 0 | Lock was lost |
| irq_status | 0x24 | ref_lost | 1 | w1c | 0 | The reference was lost or is absent while enabled |

## Loop bring-up

The loop was first closed with behavioural stand-ins of every block (benches/standin/) and then brought to transistors one block at a time, with the loop closed after each swap (`make bringup`, picklock/bringup.py, tt, divider lagging after the step). The first loop ran all nine steps. On the reworked pumps the run below reached step 7, and steps 8 and 9 were not run. Step 9 is the whole transistor loop of the results table.

| Step | Block brought to transistors | initial_error_ps | locked_error_ps | locked mean (ps) |
|---|---|---|---|---|
| 1 | none, every block a stand-in | 1519.7 | 8.51 | -5.8 |
| 2 | bias | 1505.0 | 8.95 | -3.8 |
| 3 | pfd | 1498.3 | 5.99 | -4.7 |
| 4 | pump_prop | 1338.0 | 3.41 | 2.4 |
| 5 | pump_int | 1325.6 | 13.39 | -102.9 |
| 6 | outbuf | 1324.4 | 9.85 | -100.8 |
| 7 | div8910_tspc | 1269.8 | 9.92 | -128.0 |

The behavioural oscillator stands in until step 9, so the preset band and trim differ from the last step's.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | input | 50 MHz reference |
| clk_out | output | 800 to 1000 MHz clock, rated into 200 fF |
| fdiv | output | divider output to the control logic, f_vco/N |
| en_bias, en_vco, en_pump | input | start-up enables, raised in that order by the sequencer |
| band[5:0] | input | band code, 0 is the fastest band |
| nsel[1:0] | input | divide ratio, see below |
| iptrim[4:0] | input | proportional pump current, Ip = Iu × (8 + code), Iu·Rp about 0.16 V at 1.8 V |
| cal_force | input | holds vint at the tap chosen by cal_tap and vprop at vcm while calibration counts |
| cal_tap[1:0] | input | 0: 25/90, 1: 45/90, 2: 65/90 of VDD (0.5, 0.9 and 1.3 V at 1.8 V) |

## Programming

| nsel[1:0] | N | clk_out with a 50 MHz reference |
|---|---|---|
| 0 | 16 | 800 MHz |
| 1 | 18 | 900 MHz |
| 2 | 20 | 1000 MHz |

## Using the repository

Two commands on a fresh machine with the tools below. Both make the Python environment in build/venv from requirements.txt first.

```
make lock    # the closed loop on transistors at tt: prints its figures and writes doc/plots/lock_tt.png
make test    # what CI runs: unit tests, then signoff run on signoff/picklock.toml, then the pending list
```

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, Icarus Verilog and the sky130A PDK under $PDK_ROOT. signoff judges every figure against the locked limits in signoff/picklock.limits.toml, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

Other targets: `make vco`, `make pfdcp`, `make divider`, `make startup` and `make taps` run one bench at tt, ss and ff. `make params` refits the model at each corner and rewrites the logic bench's parameter sets. `make logic` runs the logic bench and the reset test, `make regs` regenerates the register decode, `make crossings` runs the crossings and `make bringup` the loop bring-up.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top (picklock.spice) |
| benches/ | ngspice benches, the crossing corners, and benches/standin/ with the behavioural stand-ins used to bring the loop up |
| rtl/ | the control logic, one SystemVerilog module a file |
| regs/ | the register source and its generator |
| picklock/ | measurement code, the loop script with its transistor loop, the logic bench and reset test, and the plot scripts |
| picklock/model/ | the phase-domain model: fit, linear loop, event model, jitter estimate, and the fitted parameter sets of each corner |
| tests/ | unit tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review, the design failures and the plots |

## Open items

signoff/pending lists every row and part that is not met or not built, with its reason, and CI prints it. In short:
- The spur bench gives no figure at tt, because its settling runs do not bring the ring within 20 ppm of 1000 MHz there; the reference spur and deterministic jitter rows stay open after three recorded attempts (doc/failures.rst, Drawn core). ff reads -52.04 dBc and 11.75 ps (signoff sim, extracted).
- The logic's flow and the C bring-up code are not built yet, so the flow and bring-up rows stand open.
- Magic's full rules mark every gate of the kit's own varactor generator as an uncontacted tap (licon.16). That item is a tool row; the kit's KLayout deck reads the core clean and stands in.
- The divshort and biascheck benches carry no row, so `signoff run` leaves them out.
- The static phase error meets the specification's 100 ps everywhere but misses the plan's 50 ps target at ff (66.3 ps, extracted) and in the mismatch run. The PFD and its drivers dominate the mismatch budget and have not been resized.
- The pfdcp bench takes Kp/Ki from the simulated netlist's varactor sizes (1/3), while the vco bench measures 0.39 to 0.51.
