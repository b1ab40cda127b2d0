# picklock

picklock is an integer-N clock generator for a system on chip on SKY130. It multiplies a 50 MHz reference by N = 16, 18 or 20 to give an 800, 900 or 1000 MHz clock, at 1.8 V ±5% from -40 to 125 °C. The loop is a dual-path charge-pump PLL. Its oscillator is a three-stage ring (two CMOS inverter stages and a NAND stage whose second input is the start-up enable) in which every stage node carries a 6-bit MIM band bank, an integral and a proportional MOS varactor, and a gyrator-C active inductor. The active inductor resonates with the node capacitance and adds inductive peaking, so the ring reaches its band at a given bank capacitance with less drive.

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
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads), from the named bench run by `signoff sim signoff/picklock.toml BENCH --corner CORNER` at each corner. None comes from the model or an extracted layout yet. Limits are the specification's unless marked project, which are the project's own rows.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, band 63 at vint 0.5 V (MHz) | at most 800 | 394.0 | 290.7 | 590.8 | vco |
| Highest frequency, band 0 at vint 1.3 V (MHz) | at least 1000 | 1543.9 | 1367.8 | 1905.0 | vco |
| Smallest overlap of adjacent bands (%) | at least 1.5 | 4.46 | 2.21 | 7.05 | vco |
| Bank ratio, f(band 0)/f(band 63) at vint 0.9 V | | 3.56 | 4.45 | 2.82 | vco |
| Integral tuning at band 0 / band 63 (%) | | 18.8 / 5.8 | 12.9 / 3.5 | 22.9 / 8.7 | vco |
| Fastest setting (MHz) | | 1650 | 1414 | 2083 | vco |
| VCO core power at band 32 (mW) | | 3.88 | 3.04 | 5.34 | vco |
| Static phase error (ps) | at most 100 | 36.1 | 59.6 | **115.4, unmet** | pfdcp |
| Integral pump up/down mismatch (%) | | 5.7 | 3.7 | 9.4 | pfdcp |
| Ip at codes 0 / 31 (uA) | | 31.9 / 140.2 | 30.9 / 135.7 | 32.4 / 139.0 | pfdcp |
| Ip*Rp at codes 0 / 31 (V) | | 1.28 / 5.61 | 1.48 / 6.49 | 1.09 / 4.66 | pfdcp |
| Ii/Ip at codes 0 / 31 | | 0.118 / 0.113 | 0.116 / 0.114 | 0.119 / 0.117 | pfdcp |
| Initial phase error of the transistor loop (ps) | at least 1000 | 1443.2 | 1466.8 | 1428.9 | loop |
| Locked phase error, largest deviation over the last 10 cycles (ps) | at most 50 | 2.66 | 6.34 | 1.28 | loop |
| Locked mean phase error (ps) | | -23.6 | -27.1 | -33.4 | loop |
| Power locked at 1000 MHz (mW) | at most 14 at tt | 5.59 | 4.66 | 7.06 | loop |
| Preset band / trim code chosen for 1000 MHz | | 13 / 0 | 8 / 0 | 28 / 0 | loop |
| Divider miscounts at 0.35 and 2.9 GHz, N = 16, 18, 20 | | 0 | 0 | 0 | divshort |
| fdiv duty cycle, least / greatest (%) | 40 to 60, a design target | 44.6 / 51.8 | 44.6 / 51.7 | 44.6 / 52.0 | divshort |
| outbuf power at 1000 MHz into 200 fF (mW) | | 1.10 | 1.01 | 1.20 | divshort |
| iai / icp (uA) | | 20.0 / 15.9 | 22.1 / 12.7 | 19.0 / 20.0 | biascheck |
| Iu*Rp (V) | | 0.159 | 0.151 | 0.167 | biascheck |
| Ring start after en_vco, from a cold supply (ns) | at most 20 (project) | 0.81 | 1.02 | 0.59 | startup |
| Ring settled within 0.5% after en_vco (ns) | at most 320 (project) | 180.2 | 196.8 | 169.4 | startup |

The 16-sample mismatch run of the static phase error (row static_phase_error_mismatch, pfdcp at tt in the CI run) is not met either. Its worst sample reads 157.5 ps, three of the sixteen exceed 100 ps, and five give no figure because the varactor model overflows at the bench's operating point. Three attempts are recorded in doc/failures.rst.
The divshort and biascheck benches carry no row, so `signoff run` leaves them out. Their figures above come from `make divshort` and `make biascheck`, which run them at every corner.
Outside CI, the startup bench also ran at ss with the temperature at -40 C (slow and cold): the ring started after 1.13 ns and settled in 137.1 ns.

The transistor loop runs 80 reference cycles (1.6 us) at N = 20 with a 20 ps maximum step. At tt it took 89,130 time points and 1,679 s of CPU on one core; at ss 84,515 points and 1,557 s; at ff 92,006 points and 1,800 s. A whole CI run (`.ci/run` on a clean clone, 8 cores) took 44 minutes of wall time (2,644 s), against the 30 minutes aimed at, most of it in the three closed-loop runs.

![Lock transient at tt](doc/plots/lock_tt.png)

The plot shows the phase error (fdiv less ref_in, one point a reference cycle) and the control voltages of the tt run above. The loop starts from the preset band and vint with the reference 1.4 ns behind the divider. When the ring starts, the varactors' charge pulls vint down by about 90 mV, which the loop then works off.

![VCO tuning at tt](doc/plots/vco_tuning_tt.png)

### Open items

signoff/pending lists every row and part that is not met or not built, with its reason, and CI prints it. In short:

- The phase-domain model, the spur and jitter bench, the logic with its flow, the C bring-up code and the drawn VCO core are not built yet, so their rows (bandwidth, margin, random jitter, cold start, spur, deterministic jitter, bring-up, logic, reset, flow, model agreement) stand open.
- The specification's divider bench, which drives the dividers from the VCO at its fastest and slowest settings, is not built yet. The divshort bench checks the chain from a driven clock at 0.35 and 2.9 GHz meanwhile.
- The static phase error misses the specification's 100 ps at ff (115.4 ps) and in the mismatch run (157.5 ps at worst), after three recorded attempts.
- The four planted faults are not built yet.
- The loop bench's operating point prints one recovered `Error: ... out of range for cosh` from the varactor model on ngspice's error stream at every corner (the loop.log of each run). The bench checks only ngspice's exit code and its standard output, so it passes over that line, where a signoff deck would void the run. The operating point must be made clean and the bench must then refuse any such line.

## Loop bring-up

The loop was first closed with behavioural stand-ins of every block (benches/standin/) and then brought to transistors one block at a time, with the loop closed after each swap (`make bringup`). Every step ran the loop bench at tt.

| Step | Block brought to transistors | initial_error_ps | locked_error_ps | locked mean (ps) | Run |
|---|---|---|---|---|---|
| 1 | none, every block a stand-in | 1400 | 5.63 | 5.9 | loop bench, tt, stand-ins for the rest |
| 2 | bias | 1423 | 4.44 | 7.0 | loop bench, tt, stand-ins for the rest |
| 3 | pfd | 1410 | 10.23 | 7.5 | loop bench, tt, stand-ins for the rest |
| 4 | pump_prop | 1429 | 2.59 | 3.0 | loop bench, tt, stand-ins for the rest |
| 5 | pump_int | 1444 | 3.26 | -7.5 | loop bench, tt, stand-ins for the rest |
| 6 | outbuf | 1441 | 4.36 | -10.7 | loop bench, tt, stand-ins for the rest |
| 7 | div8910_tspc | 1442 | 4.86 | -26.3 | loop bench, tt, stand-ins for the rest |
| 8 | div2_tspc | 1444 | 0.28 | -26.7 | loop bench, tt, stand-ins for the rest |
| 9 | vco_core and vco_wires (every block on transistors) | 1443 | 2.66 | -23.6 | loop bench, tt, the run of the results table |

The behavioural oscillator, whose gain is set to 10% a volt, stands in until step 9, so the preset band and trim differ from the last step's.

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
| iptrim[4:0] | input | proportional pump current, Ip = 4 uA × (8 + code) |
| cal_force | input | holds vint at the tap chosen by cal_tap and vprop at vcm while calibration counts |
| cal_tap[1:0] | input | 0: 0.5 V, 1: 0.9 V, 2: 1.3 V (at 1.8 V, scaling with the supply) |

## Programming

| nsel[1:0] | N | clk_out with a 50 MHz reference |
|---|---|---|
| 0 | 16 | 800 MHz |
| 1 | 18 | 900 MHz |
| 2 | 20 | 1000 MHz |

## Using the repository

Two commands on a fresh machine with the tools below:

```
make lock    # the closed loop on transistors at tt: prints its figures and writes doc/plots/lock_tt.png
make test    # what CI runs: unit tests, then signoff run on signoff/picklock.toml, then the pending list
```

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 and the sky130A PDK under $PDK_ROOT. signoff judges every figure against the locked limits in signoff/picklock.limits.toml, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top (picklock.spice) |
| benches/ | ngspice benches, and benches/standin/ with the behavioural stand-ins used to bring the loop up |
| picklock/ | measurement code for the benches, the closed-loop bench and the plot scripts |
| tests/ | unit tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review, the design failures and the plots |
