# picklock

picklock is an integer-N clock generator for a system on chip on SKY130. It multiplies a 50 MHz reference by N = 16, 18 or 20 to give an 800, 900 or 1000 MHz clock, at 1.8 V ±5% from -40 to 125 °C. The loop is a dual-path charge-pump PLL. Its oscillator is a three-stage ring (two CMOS inverter stages and a NAND stage whose second input is the start-up enable) in which every stage node carries a 6-bit MIM band bank, an integral and a proportional MOS varactor, and a gyrator-C active inductor. The active inductor resonates with the node capacitance and adds inductive peaking, so the ring reaches its band at a given bank capacitance with less drive. A small controller in the reference domain starts the blocks, searches the band, trims the proportional gain from the measured VCO gain and watches lock and the reference. A fractional-N mode on the same VCO is being added beside the integer divider. The MASH modulator in the controller, its register, the C call that sets a frequency and the multi-modulus divider in the top are built and tested; the divider counts every modulus on the extracted ring at its fastest and slowest settings at tt, ss and ff. The loop's scaling for the mode, its noise and spurs and its transistor loop are not built yet (signoff/pending).

```
 ref_in ──►┌─────┐ up/dn ┌────────────┐ vint ┌───────────────────────────┐ vco ┌────────┐
           │ pfd │──────►│ pump_int   │─────►│ vco_core                  │──┬─►│ outbuf │──► clk_out
       ┌──►└─────┘──────►│ pump_prop  │─────►│ inv ─ inv ─ nand(en) ring │  │  └────────┘
       │                 │ + Rp‖Cp    │ vprop│ bank[5:0], 2 varactors,   │  │
       │                 └────────────┘      │ active inductor per stage │  │
       │                                     └───────────────────────────┘  │
       │        ┌──────────────┐  ┌───────────┐                             │
       │   ┌────│ div8910_tspc │◄─│ div2_tspc │◄────────────────────────────┤  integer
 fdiv ─┴─[mux]  └──────────────┘  └───────────┘                             │
           ▲ └──┌──────────────────────────────────────┐  ┌────────────┐   │
   frac_en │    │ div_mmd: 4 x div23_tspc, 12 to 31    │◄─│ mmd_buffer │◄──┘  fractional, held still in
           │    └──────────────────▲───────────────────┘  └────────────┘      integer mode
           │                       │ modulus[4:0]
  picklock_ctrl (SystemVerilog): sequencer, band search, gain trim, lock and reference-loss detect,
  registers, and ctrl_dsm, the MASH 1-1-1 modulator clocked by fdiv
  bias: beta multiplier, V/R reference for the pumps, vcm and window taps, active-inductor current
```

The analog macro, spice/picklock.spice:

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | input | 50 MHz reference |
| clk_out | output | 800 to 1000 MHz clock, rated into 200 fF |
| fdiv | output | divider output to the controller: the integer divider, or the fractional one with frac_en high |
| en_bias, en_vco, en_pump | input | start-up enables, raised in that order by the sequencer; en_pump low also holds the PFD reset |
| band[5:0], nsel[1:0], iptrim[4:0] | input | band code, divide ratio (16, 18, 20) and proportional pump current |
| cal_force, cal_tap[1:0] | input | hold vint at a window tap and vprop at vcm while the controller counts |
| frac_en | input | fractional mode; low holds the fractional divider still and gates its clock off |
| modulus[4:0] | input | the fractional divider's modulus, 12 to 31, changed on the fall of fdiv and latched at the divider's next load point |

The datasheet, doc/datasheet.rst, gives the pins, the operation and programming, the C bring-up code, the registers, the electrical characteristics at tt, ss and ff, the crossings, the random jitter by source, and the area and power.

## Results

Every figure below comes from the CI run of commit 33bd3f6 on eight cores on 25 December (`.ci/run` on a clean clone with an empty HOME, `signoff run -j 8`, exit 0 after 53 min 25 s), unless a paragraph below names another run. Against the runs of 6716535 and e6e2312 the core's fingers are merged with the kit's own counts and the PFD is held reset while en_pump is low, so every loop, model, pfdcp, startup, divider and fracdiv figure was read again on the new netlist, and the parameter sets were refitted. The worst and spread of the mismatch samples at ss and ff come from signoff sim pfdcp with its samples at those corners on the same circuits, outside CI, whose row runs them at tt. In the divider and fracdiv rows, "extracted ring probes" marks the ring's figures read on the extracted core, while the divider's counts come from the inverter's runs. `.ci/run` simulates every bench at tt, ss and ff and leaves each run's log under build/signoff/. "Extracted" marks a transistor figure of a bench in which the VCO core is Magic's extraction of the drawn core (layout/vco_core.tcl, parallel fingers merged into counted instances) and every other block is its schematic with junction areas and estimated wire loads; every bench that holds the core does so. "Schematic" marks a bench without the core. Model figures come from the phase-domain model fitted at the same corner in the same bench, on the extracted core. signoff's own table labels all of these rows "on the schematic", because the other blocks are not drawn. Limits are the specification's unless marked project.

| Figure | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Lowest frequency, band 63 at the low tap (MHz) | at most 800 | 471.8 | 347.4 | 731.6 | extracted, vco |
| Highest frequency, band 0 at the high tap (MHz) | at least 1000 | 1400.2 | 1163.7 | 1876.0 | extracted, vco |
| Band 0 at the high window tap, the core alone with its real next stages (MHz) | at least 1020 | 1399.6 | 1163.7 | 1875.2 | extracted, vco_core |
| Smallest overlap of adjacent bands (%) | at least 1.5 | 4.65 | 2.12 | 7.39 | extracted, vco |
| Extracted / bare schematic, band 0 at the high tap | | 0.561 | 0.551 | 0.586 | extracted and schematic, vco |
| Extracted / bare schematic, band 63 at the low tap | | 0.818 | 0.820 | 0.834 | extracted and schematic, vco |
| vcm (V) | | 0.896 | 0.851 | 0.940 | extracted, vco |
| Bank ratio, f(band 0)/f(band 63) | | 2.71 | 3.16 | 2.27 | extracted, vco |
| Integral tuning at band 0 / band 63 (%) | | 14.9 / 6.5 | 10.5 / 4.1 | 18.5 / 9.4 | extracted, vco |
| Kp/Ki over nine bands | | 0.39 to 0.44 | 0.39 to 0.47 | 0.39 to 0.42 | extracted, vco |
| VCO core power at band 32 (mW) | | 5.52 | 4.26 | 7.63 | extracted, vco |
| Divider miscounts, fastest and slowest VCO setting, N = 16, 18, 20 | 0 | 0 | 0 | 0 | extracted ring probes, divider |
| Fastest / slowest VCO setting, from 12 and 24 ns probes (MHz) | | 1431 / 435 | 1182 / 325 | 1933 / 658 | extracted, divider |
| fdiv duty, least / greatest (%) | 40 to 60, a design target | 44.9 / 51.5 | 44.7 / 51.1 | 45.0 / 52.0 | extracted ring probes, divider |
| Fractional divider miscounts over the modulus sequence and six starts, fastest and slowest VCO setting | 0 | 0 | 0 | 0 | extracted ring probes and ring run, fracdiv |
| Static phase error (ps) | at most 100 | 26.1 | 29.3 | 64.3 | extracted, pfdcp |
| Static phase error, worst of 16 mismatch samples (ps) | at most 100 | 74.6 | 69.0 | 108.0 | extracted, pfdcp (ss and ff outside CI) |
| Static phase error over the 16 mismatch samples, least / mean / spread (ps, ps rms) | spread at most 8, a design review aim | 20.7 / 36.6 / 14.7 | 20.9 / 43.3 / 15.0 | 23.1 / 56.6 / 25.1 | extracted, pfdcp (ss and ff outside CI) |
| Integral pump up/down mismatch (%) | | 4.5 | 5.8 | 3.6 | extracted, pfdcp |
| Skew at the pump switches, up after dn / upb after dnb, inputs together (ps) | | 14.2 / -16.7 | 23.3 / -31.9 | 9.1 / -5.9 | extracted, pfdcp |
| Ip at codes 0 / 31 (uA) | | 34.5 / 150.1 | 33.9 / 148.1 | 34.8 / 146.7 | extracted, pfdcp |
| Ip*Rp at codes 0 / 31 (V) | | 1.38 / 6.00 | 1.62 / 7.08 | 1.16 / 4.92 | extracted, pfdcp |
| Ii/Ip at codes 0 / 31 | | 0.256 / 0.276 | 0.260 / 0.278 | 0.255 / 0.283 | extracted, pfdcp |
| PFD reset pulse (ps) | | 252 | 355 | 188 | extracted, pfdcp |
| Initial phase error of the transistor loop (ps) | at least 1000 | 1442 | 1457 | 1413 | extracted, loop |
| Locked phase error, largest deviation over the last 10 cycles (ps) | at most 50 | 6.50 | 2.22 | 7.63 | extracted, loop |
| Locked mean phase error (ps) | | -29.3 | 36.9 | -54.0 | extracted, loop |
| Model against transistors, largest difference a cycle (% of the step) | at most 20 | 4.52 | 1.97 | 5.66 | model and extracted, loop |
| Power locked at 1000 MHz (mW) | at most 14 at tt | 7.37 | 6.12 | 9.48 | extracted, loop |
| Band / trim code of the loop run | | 14 / 13 | 5 / 17 | 37 / 13 | model, loop |
| Loop run length from the model (reference cycles) | at most 90 | 74 | 81 | 62 | model, loop |
| Reference spur at 1000 MHz, 20 cycles past the model's count (dBc) | at most -32 (stretch -35) | -55.66 | -61.27 | -51.99 | extracted, loop |
| Peak-to-peak TIE over the same 20 cycles (ps) | at most 20 | 4.83 | 4.70 | 10.27 | extracted, loop |
| Window's mean phase error / drift (ps) | | -20.2 / 3.0 | 33.0 / -2.9 | -35.6 / 16.9 | extracted, loop |
| Bandwidth after trim, open-loop unity-gain frequency, least / greatest over N (MHz) | 1.0 to 2.5 | 1.53 / 1.65 | 1.52 / 1.64 | 1.54 / 1.65 | model, bandwidth |
| Phase margin after trim, least over N (deg) | at least 50 | 60.1 | 59.2 | 59.5 | model, bandwidth |
| Trim codes chosen by the logic, N = 16 / 18 / 20 | | 16-17 / 13-15 / 13 | 21-22 / 18-20 / 16-18 | 18-20 / 16 / 14-15 | model with the RTL, bandwidth |
| Lock from cold start, worst of N and 8 phases (us) | at most 30 | 23.08 | 23.84 | 22.20 | model with the RTL, model |
| Random jitter, 10 kHz to 25 MHz, an estimate (ps rms) | at most 12 at ss (stretch 9) | 4.73 | 2.82 | 4.95 | model estimate, model |
| C bring-up runs at N = 16, 18, 20 that did not report lock | 0 | 0 | 0 | 0 | C on the RTL in Verilator with the model, model |
| C bring-up's report of an absent reference (us) | at most 100 | 1.91 | 1.91 | 1.91 | C on the RTL in Verilator with the model, model |
| C bring-up's own cases failed (reference lost in lock, failing calibration, N changed after lock, of 7) | | 0 | 0 | 0 | C on the RTL in Verilator with the model, model |
| Fresh fit against the committed parameter set, largest difference as a share of its tolerance | at most 1, or the bench fails (project) | 0 | 0 | 0 | model, model |
| Ring start after en_vco, from a cold supply (ns) | at most 20 (project) | 0.82 | 1.03 | 0.58 | extracted, startup |
| Ring settled within 0.5% after en_vco (ns) | at most 320 (project) | 89.8 | 113.2 | 6.2 | extracted, startup |
| Logic bench cases / failures / listed misses | at least 12 / 0 | 36 / 0 / 3 | | | RTL with the model, logic |
| Fractional cold starts at 915 MHz on the unscaled loop, spread of the last 50 phase errors less the quantization term (ps) | | 179.4 | 136.8 | 237.6 | RTL with the model, logic (listed misses) |
| Unknown logic outputs after reset | 0 | 0 | | | RTL, reset |
| Drawn core area (um2) | | 29 398 | | | layout, vco_core |
| Logic: route violations | 0 | 0 | | | stock OpenROAD flow, flow |
| Logic: worst setup / hold slack at the slow corner (ns) | at least 0 | 0.207 / 0.457 | | | stock OpenROAD flow, flow |
| Logic: worst setup / hold slack at the fast corner (ns) | at least 0 | 2.588 / 0.097 | | | stock OpenROAD flow, flow |
| Logic: derate, early and late (%) | at least 5 | 5 | | | stock OpenROAD flow, flow |
| Logic: ref_clk / div_clk / pclk period timed (ns) | at most 20 / 6.0 / 10 | 20 / 5.5 / 10 | | | stock OpenROAD flow, flow |
| Logic: standard-cell area (um2) / cells / flip-flops | | 35 907 / 4 316 / 656 | | | stock OpenROAD flow, flow |
| Logic: power at the slow / fast Liberty corner (mW) | | 5.51 / 8.06 | | | stock OpenROAD flow, flow |

The loop run goes on 20 reference cycles past the model's count, and the spur and TIE are measured over those cycles at the run's 20 ps step, which the step study does not confirm (Open items). The loop's other figures stay on the model's count. Bandwidth and margin come from the bandwidth bench, which fits fresh at the corner only what they need and runs the RTL's search and trim on that fit. Its one-ring decks read Kp 1 to 5% below the model bench's five-ring decks, so its bandwidths run up to 5% below the model bench's (1.49 to 1.75 MHz, at least 58.8 degrees, in the same run). The bare schematic ratios come from the vco bench on the core's schematic with no wire loads inside the core (signoff sim vco at each corner with the extraction keys taken out of a copy of the configuration, 22 December). The core passes LVS and its row; its DRC is open on Magic's licon.16 markers of the kit's varactor generator, a tool row in signoff/pending. The flow figures are the flow bench's, from the stock flow at the kit's ss 1.60 V 100 °C and ff 1.95 V -40 °C Liberty; its power assumes the timer's default activity (0.1 toggles a 5.5 ns cycle on every input, div_clk at 182 MHz), and the logic's die is 278.9 um square at 40% utilisation. The modulator's three pipelined accumulators and their synchronisers took the logic from 378 to 656 flip-flops and its power from 2.29 to 5.51 mW at the slow corner. The logic's power is not in the analog power row.

The random-jitter row binds at ss only. Its breakdown by source is in the datasheet.

![Lock transient at tt](doc/plots/lock_tt.png)

The lock plot comes from `make lock` on commit a1d4c27, the loop bench at tt on the extracted core: the phase error (fdiv less ref_in, one point a reference cycle) of the transistors beside the event model's response from the same start, and the control voltages. The ring is brought within 0.1% of 1000 MHz by open passes, the pumps run from the bias state, and the loop is closed by a 1.5 ns phase step of the reference once the ring has settled, with the divider leading. That run read 2.95% against the model.

![Phase noise at ss, an estimate](doc/plots/phase_noise_ss.png)

The phase noise plot comes from `make noise` on commit a1d4c27, the model bench's estimate at ss on the extracted core, by source (2.63 ps rms).

![VCO tuning at tt](doc/plots/vco_tuning_tt.png)

The tuning curves come from `make vco` at tt on the drawn core's extraction.

![Drawn VCO core](doc/plots/vco_core_layout.png)

The drawn core (`make layout_plot`, KLayout from the GDS that layout/vco_core.tcl builds): three stages side by side, the band banks as MIM arrays over their stages, 29 398 um2.

The taps bench (`make -j 2 taps`, signoff sim at each corner on commit 5ef2cc0, schematic, not a CI bench) showed vint settling within 1 mV of the high tap in 55.2, 70.8 and 41.5 ns at tt, ss and ff when the whole of Ci is switched from the low tap, inside the sequencer's 80 ns wait. Commit 5ef2cc0 has the circuits of the final commit and differs from it only in the model's parameter sets.

### CPU and wall time

`.ci/run` ran on a clean clone of commit 33bd3f6 with an empty HOME and nothing else running, on all eight cores (`signoff run -j 8`), on 25 December: exit 0 after 53 min 25 s and 334.6 CPU-minutes (user and system time, /usr/bin/time), with 596 unit tests, 4 of 4 faults caught and SIGNOFF OPEN on the pending rows only. That is over the plan's 45 minutes. The machine ran about half as fast as in the day's earlier runs: the same decks took about twice the CPU (the loop bench 87.0 CPU-minutes against 35.5 in the run of 6716535, fracdiv 52.4 against 17.5 alone on the machine earlier on 25 December), and a loop of 10^7 Python additions took 1.58 s of user time on the idle machine at 14:56, against 1.07 s at 12:39. The two-core run of this state is not measured: one, on commit a08df53, which differs in comments only, was stopped after 18 minutes so that the eight-core run could finish within the session. Each bench's CPU is the sum of its own printed CPU figure over its corners and samples, from `make cpu`, which prints it beside the plan's envelope.

| Run | Wall time | CPU-minutes | Budget |
|---|---|---|---|
| Eight cores, 33bd3f6 | 53 min 25 s | 334.6 | 45 min |
| Eight cores, 6716535 (before the merge and the PFD's reset) | 31 min 38 s | 162.7 | 45 min |
| Two cores, 62d97a5 (before the merge and the PFD's reset) | 80 min 51 s | 152.0 | 90 min |

| Bench, three corners | CPU-min, eight cores, 33bd3f6 | CPU-min, eight cores, 6716535 | Envelope |
|---|---|---|---|
| loop | 87.0 | 35.5 | 42 |
| model | 80.3 | 38.5 | 26 |
| bandwidth and the fault on its row | 19.1 + 11.2 | 10.2 + 10.4 | 20 |
| fracdiv | 52.4 | 27.1 | 18 |
| pfdcp, with 16 mismatch samples | 29.2 | 11.7 | 8 |
| vco | 16.2 | 9.5 | 7 |
| divider and the fault on it | 4.3 + 2.7 | 2.1 + 1.9 | 7 |
| startup | 11.9 | 6.0 | 6 |
| logic, reset, flow and the two logic faults | 2.7 + 0.0 + 9.4 + 2.0 + 1.9 | 1.1 + 0.0 + 4.0 + 1.0 + 1.1 | 8 |
| Sum of the benches | 330.3 | 160.1 | 142 |

Every bench is over its envelope in the run of 33bd3f6, because of the machine's speed on that run, so the table does not show what the merge saved. The side-by-side trials of the merge at tt (Design failures, Continuous integration over its two-core budget, item 13) took the vco bench from 176.7 to 118.5 CPU-s and the loop bench from 838 to 701 CPU-s. fracdiv alone on the machine took 17.5 CPU-minutes over three corners on the same circuits. The budgets are to be measured again, held to two cores and on eight, on a machine running at the speed of the earlier runs.

## Loop bring-up

The loop was first closed with behavioural stand-ins of every block (benches/standin/) and then brought to transistors one block at a time, with the loop closed after each swap (`make -j 4 bringup`, picklock/bringup.py, tt, divider lagging after the step). Each step runs in its own folder from the corner's header of the tt loop run of `make lock`. The table is from commit a1d4c27, where every step locked.

| Step | Block brought to transistors | initial_error_ps | locked_error_ps | locked mean (ps) |
|---|---|---|---|---|
| 1 | none, every block a stand-in | 1500.2 | 8.52 | -10.86 |
| 2 | bias | 1500.6 | 9.16 | -12.67 |
| 3 | pfd | 1507.7 | 4.21 | -5.09 |
| 4 | pump_prop | 1364.8 | 2.60 | 3.88 |
| 5 | pump_int | 1394.8 | 7.80 | -62.08 |
| 6 | outbuf | 1389.0 | 9.47 | -60.89 |
| 7 | div8910_tspc | 1337.2 | 6.98 | -83.18 |
| 8 | div2_tspc | 1416.3 | 3.18 | -65.67 |
| 9 | vco_core | 1468.4 | 5.45 | -38.76 |

Step 9 is the whole transistor loop, but it chooses its own band and trim (band 15 and trim code 11) where the loop bench takes the calibration logic's (band 14 and code 13 at tt), so its figures differ from the loop bench's.

## Using the repository

Two commands on a fresh machine with the tools below. Both make the Python environment in build/venv from requirements.txt first.

```
make lock    # the closed loop on transistors at tt: prints its figures and writes doc/plots/lock_tt.png
make test    # what CI runs: unit tests, the drawn core and its extraction, signoff run on every configuration in signoff/, each bench's CPU time, then the pending list
```

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, Icarus Verilog, Verilator, gcc, Magic, Netgen, KLayout, OpenROAD and Yosys with the stock OpenROAD flow in $FLOW_HOME, and the sky130A PDK under $PDK_ROOT. signoff judges every figure against the locked limits in signoff/picklock.limits.toml (the core's own row is in signoff/vco_core.toml), and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

Other targets: `make vco`, `make pfdcp`, `make divider`, `make startup` and `make taps` run one bench at tt, ss and ff. `make params` refits the model at each corner and rewrites the parameter sets that the logic and loop benches read; the loop bench fails on a set fitted on another netlist, and the model bench fails when its fresh fit of the same netlist differs from the committed set by more than a value's tolerance. `make logic` runs the logic bench and the reset test, `make flow` takes the logic through the stock flow, `make sw` builds the C bring-up library and `make verilator` the logic's Verilator model, `make regs` regenerates the register decode, the C header, the Python register module (picklock/regs.py) and the datasheet's register table, `make crossings` runs the crossings, `make margins` the bandwidth bench at the crossings, `make bringup` the loop bring-up, `make noise` the model bench at ss with its phase-noise plot, and `make modelcheck` the loop bench at tt with N = 16 and 18, for the model's agreement at the ratios that CI does not run. The crossings, bring-up and taps targets run one simulation a target, so `make -j` runs them side by side. `make layout` draws the VCO core into build/layout, `make extracted` extracts it and merges its parallel fingers into build/extracted (the netlist every bench simulates), `make layout_plot` redraws doc/plots/vco_core_layout.png, and `make spursteps` reruns the tt loop run at 5 ps against the bench's own 20 ps window.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top (picklock.spice) |
| benches/ | ngspice benches, the crossing corners, the Icarus top that logs ctrl_dsm's modulus for the logic bench, and benches/standin/ with the behavioural stand-ins used to bring the loop up |
| rtl/ | the control logic, one SystemVerilog module a file |
| regs/ | the register source and its generator |
| sw/ | the C bring-up library and the generated register header |
| flow/ | the logic's configuration, constraints and hook script for the stock OpenROAD flow |
| layout/ | the Magic script that draws the VCO core |
| picklock/ | measurement code, the loop script with its transistor loop, the netlist helpers, the logic bench and reset test, the generated register module, the flow bench, the CPU report and the plot scripts |
| picklock/model/ | the phase-domain model: fit, linear loop, event model, jitter estimate, the bandwidth bench, the C bring-up bench, and the fitted parameter sets of each corner |
| tests/ | unit tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the datasheet with its register table, the design review, the design failures and the plots |

## Open items

signoff/pending lists every row and part that is not met or not built, with its reason, and CI prints it. It holds the six rows of the fractional-N mode's loop, which is not yet scaled for the mode, the mismatch spread of the static phase error, the mismatch samples at ff that read over 100 ps, and two tool rows: Magic's full rules mark every gate of the kit's own varactor generator as an uncontacted tap (licon.16), and the kit's KLayout deck, which reads the core clean, stands in; and signoff's extraction check reads a varactor's size from m alone, so the core's merged varactors keep one finger's mismatch. Beyond the pending list:
- The core's fingers are now merged with the kit's own counts and the PFD is held reset while en_pump is low (Design review, V24 and V29). In the trial of 24 December the merge took a third off the vco bench's CPU and a sixth off the loop bench's at tt (Design failures, Continuous integration over its two-core budget, item 13). The eight-core CI run of this state took 53 min 25 s, over the plan's 45 minutes, on a machine running about half as fast as for the earlier runs, and the two-core run of this state is not measured, so both budgets are open until they are measured again (CPU and wall time).
- The fractional divider's cells are held until its clock runs, and fdiv first rises at a load point, so fractional mode may be set before the PLL is enabled. The state in which the chain before that change counted one input period short at every modulus was reached from a held start of the old chain, and it is fracdiv's forced start: the present chain counts right from its first or second period there at tt, ss, ff, ss_cold and ff_hot_low. What held the old chain in that state is not found (Design failures, Fractional divider released with its clock stopped, and its first period after a start).
- The loop decks, the divider bench, the start-up bench and the bring-up leave the fractional divider's chain out behind its gated buffer, which stays on the vco tap (benches/standin/div_mmd.spice): held in integer mode it only leaks (fracdiv's idle_current_ua), but its devices doubled a loop-level run's CPU. In the start-up run at tt it moved the ring's frequency by at most 0.03% in any 40 ns window (Design failures, Fractional divider's cost in the integer runs). The chain's own design bench, `make mmd`, stays outside CI; at tt it counts one period long at 2.9 GHz at the moduli with p0 high and p1 low, twice the fastest setting at tt, an open miss of the plan's design aim (Design failures, Fractional divider one period long at 2.9 GHz at tt). It starts with frac_en high at its operating point, which leaves the chain's start flip-flops to that point, and it has not been run on the present chain.
- fdiv's rise in fractional mode moved with the modulus sequence by up to 21.4 ps at ss over every modulus on the chain before its start hold. fracdiv now reads the spread over the modulator's 16 cycles on the ring only (delay_spread_ps, moduli 14 to 19), so the fractional event model of the next part is to carry the larger figure until the present chain is read over every modulus on the ring.
- The logic bench's three fractional cold starts at 915 MHz are listed misses: on the loop that is not yet scaled for fractional mode, the phase error less the quantization term spreads over 137 to 220 ps in the last 50 cycles.
- The 16-sample mismatch run spreads the static phase error by 14.7 ps rms at tt on the merged core's draw (20.7 to 74.6 ps) against the design review's aim of 8 ps, and the same samples read 20.9 to 69.0 ps at ss and 23.1 to 108.0 ps at ff, two of them over the specification's 100 ps (signoff sim pfdcp with its samples at each corner, 25 December). signoff's row runs the samples at tt only. Three resizings of the PFD drivers did not lower the spread, because the low end of the window follows the timing between up and upb (Design failures, Mismatch spread of the static phase error; Static phase error at ff over the limit in a mismatch draw).
- The event model ends near its fitted static offset (-1.95 ps at tt) rather than the transistors' locked mean (-41.6 ps), because the integral pump's fixed charge a cycle moves with vint and the trim code more than one offset scaled by Ii can follow. Ki is read from a quadratic through the three taps, about 10% below the slope at the locked vint.
- The loop run's spur window runs at 20 ps. The step study at tt (`make spursteps`, on the parameter sets before the smaller Cp) chose 5 ps again, because the 20 ps window differs from it by 3.7 ps on the TIE and 1.1 dB on the spur, and a 5 ps loop run costs about three times the CPU (Design failures, Spur step study). At 20 ps the TIE keeps more than 10 ps and the spur more than 19 dB of margin at every corner.
- The loop bench requires the committed parameter set to have been fitted on its netlist, by the netlist's text digest. A host whose Magic wrote the core's extraction differently would fail the loop bench until `make params` is run there.
- The loop closes about 0.1 us after en_vco on a ring that still creeps, and the fit reads that creep from 600 ns runs, which do not see its time constant (Design review, V31). At tt the loop bench's ring with the pumps off moved by less than 0.01% over 200 ns only from 840 ns on, and a settle run that long costs more than the fit's creep runs (Design failures, Loop closed on a creeping ring). The two attempts that the choice rests on are not yet run.
- At ff the transistor loop's phase error still drifts over the last 10 cycles of the model's count (locked_error_ps 10.53).
- The divshort, biascheck and taps benches carry no row, so `signoff run` leaves them out. `make crossings` has not been run whole since the fractional divider joined the top. Its fracdiv_starts runs (the fractional divider's start runs at ss_cold and ff_hot_low) and the present divider bench at all four crossings were run one by one (datasheet, Crossings).
- The static phase error meets the specification's 100 ps at every corner but misses the plan's 50 ps target at ff (64.3 ps, extracted) and in the mismatch run at tt (74.6 ps).
- The pfdcp bench takes Kp/Ki from the simulated netlist's varactor sizes (1/3), while the vco bench measures 0.39 to 0.47.
- The flow times the logic with the kit's ss 1.60 V 100 °C and ff 1.95 V -40 °C Liberty, the nearest views to the specification's corners, and gives the logic's power at those two corners only.
