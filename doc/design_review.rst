Design review
=============

The plan was reviewed before any circuit was designed, from the requirements and the plan alone.
Each finding below was worked from a concrete case and fixed in the plan before design started.
A second reading of the plan and the specification added the cases S1 to S4.
The review of the first transistor loop added V1 to V10, each a failing case seen in that design, and a reading of the changed plan added P1 to P3.
The last column names the run that covers each finding, or says plainly that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An extracted ring runs at 0.45 to 0.8 of its bare schematic, so a band 0 aimed at 1.25 GHz on the bare schematic at ss can land below 1000 MHz.
     - serious
     - The schematic carries junction areas and wire loads estimated from a floorplan, and the range is budgeted at 0.8 of that loaded schematic. The core is now drawn (layout/vco_core.tcl), and its extraction runs at 0.55 to 0.59 of the bare schematic at band 0 and 0.82 to 0.83 at band 63 (vco bench at tt, ss and ff on each, 22 December; README, Results). The first drawing lost band 0 at ss; the channel between stages was redrawn and the drive raised 1.38 times (Design failures, Drawn core).
     - vco_core bench (band 0 at the high tap, at least 1020 MHz) and the vco bench at tt, ss and ff, both on the extraction; every loop-level bench simulates the extraction.
   * - R2
     - A 2:1 bank cannot reach both 1.25 GHz at ss and 0.70 GHz at ff, and a 3.3:1 bank with the first varactor leaves band 63 with 1.3% overlap.
     - serious
     - A 3.3:1 bank, and an integral varactor that tunes at least 10% at band 0 and 3% at band 63.
     - vco bench (bank_ratio, tune_b0_pct, tune_b63_pct, overlap_min_pct) at every corner.
   * - R3
     - A 64-cycle count resolves 1.6%, so the search can end one band and 1.6% off target, leaving vint near 0.25 V at ff with N = 16 and no flag raised.
     - serious
     - The two 256-cycle trim counts check the window, the band moves one code when they do not bracket the target by two counts, and cal_fail comes from that second count.
     - Model bench cold starts at N = 16, 18 and 20 and eight release phases at tt, ss and ff, and the logic bench case target_at_band_edge, where the band moves one code and lock comes at 27.6 us.
   * - R4
     - With Ki of 80 MHz/V and Ip*Rp topping out at 4.1 V, fc reaches only 1.13 MHz at ff near band 63 with N = 16.
     - serious
     - Rp of about 40 kOhm and Iu*Rp of about 0.16 V, so Ip*Rp spans 1.3 to 6.2 V.
     - pfdcp bench (iprp_code0_v, iprp_code31_v) and the model's bandwidth rows at every corner, with trims between codes 8 and 16.
   * - R5
     - With Ii fixed, the loop zero moves 4.9:1 over the trim and the margin falls to 39 degrees at the lowest code.
     - serious
     - Ii is mirrored from the trimmed DAC (Ii = Ip/4 since the rework of the pumps), so the zero does not move with the trim.
     - pfdcp bench (ii_over_ip_code0, ii_over_ip_code31) and the model's phase-margin row at every corner.
   * - R6
     - A Gray counter clocked on the rising edge of fdiv changes one clock-to-Q after the reference samples it in lock, so windows read 63 to 65.
     - serious
     - The counter and the reference-loss detector run on the falling edge of fdiv, whose duty cycle is held to 40 to 60%.
     - divider bench (fdiv duty at the fastest and slowest settings, N = 16, 18 and 20) and the logic bench case fdiv_aligned_with_reference.
   * - R7
     - A 0.5 us pause of the reference inside a count corrupts the band or the trim with no flag.
     - serious
     - A reference detector that fires during a count restarts calibration, and cal_fail also covers a clipped trim and a trim difference outside its bounds.
     - Logic bench cases reference_pause_in_search and reference_pause_in_trim. A pause shorter than 16 divider cycles and 16 bus cycles is seen by neither detector, and no case covers one.
   * - R8
     - Lock windows end in the reference domain, so with no reference the lock flag stays set.
     - minor
     - Lock clears when either reference detector fires, and the C code reads reference-present first and bounds every wait.
     - Logic bench cases reference_removed_in_lock and reference_absent_at_start, and the model bench's C bring-up cases on Verilator at tt, ss and ff (no reference at start, reference lost in lock).
   * - R9
     - Band 0 at ff reaches about 2.75 GHz, above a divider designed for 2.6 GHz.
     - minor
     - The dividers are designed and checked up to 2.9 GHz at ff, and the divider clock of the logic is timed at 5.5 ns.
     - vco bench (f_fastest_mhz at ff) and divshort bench at 2.9 GHz, ff.
   * - R10
     - The Rp*Cp spread at ss, the varactor wells on vprop and the PFD's sampling delay cut the margin to 45.9 degrees at 2.5 MHz.
     - minor
     - The model includes the wells and the sampling delay, and the trim keeps fc at ss under 1.8 MHz.
     - The model's phase-margin row, which counts the wells, the PFD delay and a half-period sampling delay. The smallest margin is 56.7 degrees, at ss.
   * - R11
     - The active-inductor bias modulates the ring directly, and a small mirror alone would give about 9 ps rms.
     - minor
     - The bias reaches the active inductors through an RC-filtered mirror with large devices.
     - The random-jitter estimate by source in the model bench. The ring turned out about ten times less sensitive to its active-inductor currents than assumed, and the bias noise that reaches it comes mostly from the beta multiplier and the filter resistor.
   * - S1
     - At a slow die with N = 20, the search's first step runs fdiv near 25 MHz, the same rate as a reference/2 toggle, so a detector sampling that toggle on fdiv sees a constant level and restarts calibration for ever.
     - serious
     - The detector watches a reference/4 toggle, which still changes within 16 divider cycles at the fastest fdiv, and a logic case sweeps the VCO through 25 MHz times N.
     - Logic bench case vco_at_25_mhz_times_n_in_search.
   * - S2
     - A loop held 1% off frequency at a control rail reads windows of 63 or 64, so lock is never dropped although the loop slips a cycle every hundred reference cycles.
     - serious
     - The count error is accumulated across windows from the moment lock is declared, and lock drops when the total reaches two edges. A logic case holds a steady 0.5% error.
     - Logic bench case frequency_error_after_lock, in which lock drops 6.4 us after the error starts.
   * - S3
     - With 28 MHz/V at N = 16, two 256-cycle counts can read a difference of 6 where the true one is 7.2, the trim then asks for more than the top code, and cal_fail is set on a good part about one start in six.
     - serious
     - iptrim is clamped at its end code, and cal_fail comes only from the difference bounds, widened by one count at each end. The logic case runs over many starting phases of fdiv.
     - Logic bench cases trim_over_fdiv_phases_ff_n16 (16 phases, iptrim 19 to 21 on the parameter set of that run), trim_clamped_at_end_codes and trim_difference_bounds.
   * - S4
     - No bench starts the bias or the ring from cold, so a bias that is slow or stuck after en_bias passes every row.
     - serious
     - The startup bench ramps the supply from 0 V, raises en_bias and, 1 us later, en_vco on the whole IP. The ring's frequency settles within 0.5% in 170 to 200 ns (tt, ss, ff), mostly while the middle tap recovers from the varactors' charge, so the sequencer must wait 16 reference cycles (320 ns) before its first count.
     - startup bench rows startup_ring_starts and startup_settles at tt, ss and ff, and the biascheck bench. The model's fit measures the ring's settling at each corner, and the sequencer waits 16 cycles plus the counter's 2-cycle synchroniser before its first count.

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - pfdcp read 115.4 ps at ff and 157.5 ps at the worst of 16 mismatch samples, from a fixed 0.43 fC a cycle over Ii = 3.2 uA at code 0.
     - serious
     - Ii = Ip/4 into 7.5 pF, the up source matched to the down source at the output voltage by a replica branch and amplifier, transmission-gate steering switches, and a 250 ps reset pulse at tt.
     - pfdcp rows static_phase_error at tt, ss and ff and static_phase_error_mismatch (16 samples, every one giving a figure).
   * - V2
     - Every closed-loop run logged a cosh overflow of the varactor model in its operating point, and five mismatch samples of pfdcp gave no figure.
     - serious
     - The loop decks and the model's fits start from a cold bias run with .ic and uic and compute no operating point. The pfdcp bench starts from node sets at mid-rail and loads both control nodes with the stages' own varactors. The loop script fails on an error line on either stream.
     - loop bench at every corner, the pfdcp mismatch run, and tests/test_transistor_loop.py.
   * - V3
     - With equal varactors the trim clamped at code 0 at every corner.
     - serious
     - The proportional varactor is a third of the integral one (5 fingers against 15), so Kp/Ki is 0.39 to 0.51 over the bands in use, and TRIM_K is 624.
     - vco bench gains per band, and the model bench's trims (codes 8 to 16) at tt, ss and ff.
   * - V4
     - The varactors' pull when the ring started and a stale PFD state made the lock run a frequency step with a 3.35 ns first pulse.
     - serious
     - The reference runs from the start, every kit-cell node is set from the bias run, the preset is corrected by open passes to within 0.1%, and the loop is closed by a reference phase step. The run's length comes from the fitted model.
     - loop bench (start_frequency_error_pct, initial_error_ps, loop_cycles) at every corner.
   * - V5
     - CI took 222 CPU-minutes and 44 to 49 minutes of wall time, with the loops started last.
     - serious
     - One thread a run, the loop's length from the model, the pfdcp bench cut to two offsets a point and one measured cycle, the startup bench on a coarse grid until en_vco, and the loop-level rows first in the locked limits. The startup bench's grid never acted, because a pulse source of zero width sets breakpoints only in its first period in ngspice 45 (V12).
     - The CI run's CPU table in the README.
   * - V6
     - make test and make lock stopped on a fresh clone, because only .ci/run made the Python environment.
     - minor
     - Every Makefile target that runs Python depends on the environment, made from requirements.txt.
     - make test from .ci/run on a clean clone.
   * - V7
     - The signed-off loop script could swap blocks for behavioural stand-ins through an environment variable.
     - minor
     - The stand-ins are reached only from picklock/bringup.py, which the bring-up target calls.
     - Reading picklock/loop_bench.py, which imports no stand-in.
   * - V8
     - No bench drove the dividers from the real VCO.
     - serious
     - The divider bench drives them from the loaded ring at its fastest and slowest settings, N = 16, 18 and 20.
     - divider_counts at every corner, and the planted fault on the mode bit.
   * - V9
     - The vco bench held the control voltages at 0.5, 0.9 and 1.3 V at every corner, so at ss it read the fast end 65 mV above the real tap.
     - serious
     - The vco bench measures at the bias block's own taps and vcm. The taps are driven by a switched ladder while cal_force is high.
     - vco rows at every corner, and the taps bench.
   * - V10
     - Decks written by the project's scripts ran on two threads, a quarter or more of the loop's CPU.
     - minor
     - Every such deck sets one thread through a .spiceinit in its folder.
     - tests/test_transistor_loop.py, and one thread seen per loop run.

Review of the plan after the first transistor loop
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Loop and spur runs of fixed length were either unsettled or too costly.
     - serious
     - The loop run's length is the model's count of cycles to 2% of the step, a fifth more, at most 90. The spur run starts at the band, trim and vint of the locked state that the fitted model predicts, with the reference at the fitted static offset, and measures 20 locked cycles at 20 ps after 40 cycles of settling in the same run. Settling in short restarted runs failed at tt and ss (Design failures, Spur bench start).
     - loop bench (loop_cycles at every corner) and spur bench at every corner. The step study at tt chose 5 ps, which the budget cannot carry at three corners, so the 20 ps step is not confirmed (Design failures, Spur step study).
   * - P2
     - A smaller Ii alone did not bring the mismatch run under 100 ps.
     - serious
     - The random term was budgeted by device group (benches/mismatch_budget.py). The switches and the PFD dominated. The switches became transmission gates, and the PFD still dominates the reworked pump.
     - pfdcp static_phase_error_mismatch (16 samples).
   * - P3
     - A larger Ci and supply-scaled taps left vint short after the 4-cycle wait and erased the window check's margin.
     - serious
     - A switched tap ladder in pump_int while cal_force is high, and the model carries the tap settling.
     - taps bench at tt, ss and ff, the model's cold starts, and the logic bench case target_at_band_edge.

Review of CI on another machine
-------------------------------

A clean clone of the last landed commit, run as CI runs it on another machine of the same kind, ended SIGNOFF FAIL after 112.7 minutes on eight cores, and the two-core run here took 130.4 minutes against CI's 120.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V11
     - The model bench failed at ff on the other machine, because its fresh fit differed from the committed set by 2.2e-6 against a bound of 1e-6 on every value. Only the static offset had moved (-6.580057 against -6.580072 ps), a small difference of two large integrated charges.
     - serious
     - Each fitted value is judged against a tolerance set by what it moves: 0.05 ps on the offset, 10 ns and 2 ns on the ring's and the taps' settling times (read at the first sample past a threshold), 1e-4 relative elsewhere. The bench prints committed_set_difference_share and fails above 1. The other gates on simulated numbers were read and hold counts or bounds far above floating-point noise. The loop bench's check that the committed set was fitted on its netlist compares the netlist's text digest, so a host whose Magic wrote the extraction differently would fail it (README, Open items).
     - tests/test_model_bench.py (sets at 0.98 and 1.02 of each bound in both directions, and the other host's offset at 3e-4 of its bound), and the model bench at tt, ss and ff in the CI runs below.
   * - V12
     - The fault on the bandwidth row reran the whole model bench, about 28 minutes a corner on a loaded machine, and timed out at 60 minutes. The spur bench settled the loop for 40 cycles of its own, and pfdcp spent 70% of each run on the quiet tail of the cycle.
     - serious
     - Bandwidth and margin come from the bandwidth bench, which fits the bands that the search can visit, the pumps, the filter and the PFD fresh at the corner and runs the RTL's search and trim on them (cocotb on Icarus, N = 16, 18 and 20, eight release phases). The fault on the bandwidth row reruns it. The fit shares one cold start for each distinct cold circuit of a corner. The loop run goes on 20 cycles past the model's count and measures the spur and TIE there, and the spur bench is gone. pfdcp takes its steps from a truncation tolerance of 0.1 under a 200 ps cap, within 0.15 ps of a 5 ps run. The startup run goes on until the ring's frequency holds, because the 320 ns run left settle_ns following the run's length.
     - The two CI runs below, with each bench's CPU time (README, CPU and wall time), fault_circuit_model in both, and the step study at tt (Design failures, Spur step study), which did not confirm the 20 ps step.
   * - V17
     - Helpers were written more than once: the bit-vector sources in the fit, the jitter estimate and the transistor loop, and the netlist helpers in the transistor loop although the fit used them too. The logic harness and its cases imported each other, and the harness typed the register offsets again.
     - minor
     - One levels function and the netlist helpers are in picklock/netlist.py. regs/generate.tcl writes picklock/regs.py for the harness, the cases and the bandwidth bench, and the cocotb job runner is in the cases. Every deck that a bench writes was compared as text before and after the move. The second wrdata reader and the second ring deck had already gone.
     - tests/test_netlist.py (the digest's value pinned), tests/test_imports.py (no import circle in picklock/), tests/test_sw_regs.py (the committed register module is fresh), and the logic bench in the CI runs below.
   * - V18
     - The locked limits took bandwidth and margin from the bench bandwidth and the spur rows from the loop bench, and added seven rows of the fractional-N mode.
     - minor
     - The locked file is copied into signoff/, and each fractional row stands in signoff/pending as not built yet, with the bench that will print it.
     - signoff lock, and the pending list that CI prints.
   * - V19
     - make lock stopped at once on a fresh clone with an empty HOME, because it did not build the core's extraction, and its plot step then died with a traceback.
     - minor
     - Every make target that simulates the core depends on extracted, and a plot step with no run to read fails with one line.
     - make lock on a fresh clone with an empty HOME (below), and tests/test_plot_steps.py.

Review of the design's margins
------------------------------

A reading of the design's figures against the plan found margins thinner than the plan aimed at, a model that followed the transistors less closely than the fractional mode will need, and plots and runs older than the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V13
     - After the loop bench's 1.5 ns step at tt the transistors peaked at +260 ps and held near -38 ps from 0.8 us, while the event model peaked at +360 ps and still read +100 ps at 1.0 us (model agreement 13.67, 9.59 and 13.31% at tt, ss and ff).
     - serious
     - The integral path's constants were within about 10% of the circuit's (Ci with the ring running, Ii/Ci from the run's own vint, Ki at the locked vint). The tail came from the ring, which creeps by a few tenths of a percent with a time constant of 0.3 to 0.7 us after en_vco while the loop closes 0.11 us after it. The fit now reads that creep at bands 0, 12 and 32, the event model follows it from the ring's own age at the step, and the ring's fast settling is read with the creep divided out. Model agreement reads 2.95, 4.36 and 4.78% at tt, ss and ff, and 6.41 and 4.78% at N = 16 and 18 at tt (make modelcheck), inside the 7% aim. The fitted static offset (-1.95 ps at tt) was not carried further, because the pump's fixed charge a cycle moves with vint and the code (-14.8 ps at code 13 and the locked vint, +8.8 ps on the middle tap) more than one offset scaled by Ii can follow, so the model still ends near its own offset rather than the transistors' (Design failures, Model's slow tail after the phase step).
     - loop bench at tt, ss and ff in the CI run below, make modelcheck on commit a1d4c27, and tests/test_model_fit.py.
   * - V14
     - The margin after trim read 52.5 degrees at ss against the plan's 60. The 16-sample mismatch run of pfdcp spread the static phase error by 11.7 ps rms about 36 ps, so a four-sigma part sits near 83 ps.
     - serious
     - At ss the Rp*Cp pole sat 2.5 times above the crossing, because Cp had been sized for half the varactor wells that the fit finds on vprop. Cp was cut from 0.51 to 0.30 pF, and the margin reads 60.3, 59.0 and 59.6 degrees at tt, ss and ff and 57.7 to 61.1 degrees at the four crossings (make margins). The spur reads -55.9, -63.2 and -51.2 dBc and the TIE 9.4, 4.5 and 8.5 ps at tt, ss and ff, inside the specification's -32 dBc and 20 ps. The mismatch spread is not met. Three resizings of the PFD drivers gave 104.5 ps nominal, 186.8 ps nominal and 12.7 ps rms. The low end of the window follows the timing between up and upb, and a resizing moves that timing more than it lowers any one device's mismatch. The drivers keep their sizes and the spread stands in signoff/pending at 11.6 ps rms.
     - bandwidth bench at tt, ss and ff and the pfdcp mismatch run in the CI run below, make margins on commit 5ef2cc0, and Design failures (Thin phase margin at ss, Mismatch spread of the static phase error).
   * - V15
     - The lock and phase-noise plots were drawn on the schematic before the core was drawn, the crossings last ran on f377b55, and make bringup never reached steps 8 and 9 on the reworked pumps.
     - minor
     - make lock and make noise redraw both plots from their own runs, and the bring-up steps, taps corners and crossings are separate targets for make -j. On commit a1d4c27 the bring-up locked at all nine steps, with 5.45 ps locked error at step 9. The crossings and taps ran on commit 5ef2cc0, whose circuits are the same, and every row of the specification holds at every crossing. make crossings still exits non-zero, because the divider bench prints no figure for the fractional divider's row, which is not built yet.
     - make lock, make noise, make -j 4 bringup, make -j 3 crossings and make -j 2 taps (README, Results and Loop bring-up; datasheet, Crossings).
   * - V16
     - The up path's always-on transmission gate had a 1 um PMOS and the down path's a 0.42 um one, both commented as evening the two paths' delays.
     - minor
     - The pfdcp bench prints the skew of up against dn and of upb against dnb at the pump switches. At tt up rises 14.2 ps after dn and upb falls 16.7 ps before dnb. Equal 0.42 um gates hold both skews to about 6 ps at every corner but read 58.9 ps of static phase error at ss against 29 ps and widen the mismatch spread to 14.3 ps rms, so the wider up gate stays and its comment now gives that reason.
     - pfdcp bench at tt, ss and ff in the CI run below (up_dn_skew_ps, upb_dnb_skew_ps), and tests/test_pfdcp_post.py.

Review of the fractional-N plan
-------------------------------

The fractional-N mode was read once more against the specification and the integer design's measured figures, with worked cases in the linear and event models and the jitter estimate replayed with a scaled loop. We build the mode in two parts. The first, now built, holds the fractional divider, the modulator with its registers and the C call. The second holds the scaled loop, the pump matching, the model's fractional figures and the fractional transistor loop.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - Scaled for the modulator's noise alone (Ip/2.7, Ii = Ip/11, Cp x2.7, fc 0.61 MHz), the loop carries about 13 ps rms at tt against 12, because the ring's and the active-inductor bias's flicker grow as the bandwidth falls.
     - serious
     - The scaling is chosen from the whole estimate at every corner (about Ip/1.8, Ii = Ip/7.2 and Cp x2), and the active-inductor bias mirrors get less flicker.
     - Not yet. The scaled loop and the fractional jitter estimate belong to the second part. The logic bench's three fractional cold starts at 915 MHz on the unscaled loop show why it is needed. Their phase error less the quantization term spreads over 137 to 220 ps in the last 50 cycles, and they stand as listed misses of that bench.
   * - Q2
     - The plan replaced the integer divider that the specification names with a chain of 2/3 cells in integer mode too, which reopened every measured integer row.
     - serious
     - The integer divider stays. div_mmd stands beside it, fed from the vco tap by its own buffer, which is gated off in integer mode, and a kit mux picks fdiv by frac_en. The buffer's load is counted in the range rows.
     - The chain is in the top. fracdiv counts it on the extracted ring at tt, ss and ff with no miss, and the vco, divider, start-up and loop benches run with the buffer on the tap and the mux in fdiv's path (signoff sim of vco at tt, ss and ff and of divider, startup and loop at tt on the circuits of commit ff871d3, 24 December, and the CI runs in the README).
   * - Q3
     - A bleed current that keeps the PFD on one side of zero needs 2.6 to 3.4 ns of offset, not 500 ps, and puts the reference spur near -40 dBc.
     - serious
     - Matching comes first, with pump_prop's up source under replica control as in pump_int. The bleed is a fallback only.
     - Not yet. The pump matching belongs to the second part.
   * - Q4
     - The new benches had no CPU budget on a run that was already over.
     - serious
     - The budget is wall time on two and eight cores. The fractional model figures get a mode of their own that no fault reruns, the event-model runs are 2^14 cycles, and the fractional transistor run is 50 to 70 cycles at tt.
     - The README's CPU table, from the CI runs that add the modulator's cases and the fractional cold starts to the logic bench. The fractional benches of the second part are not built yet.
   * - Q5
     - 50 MHz times (18 + 19661/65536) is 915.000 MHz, not the 918 MHz the plan gave.
     - serious
     - The target is 915 MHz everywhere.
     - The C library's unit tests (915 MHz gives F = 19661 and 915000153 Hz) and the logic bench's fractional cold starts at N = 18 + 19661/65536. The frequency row of the fractional transistor loop is not built yet.

Review of the landed fractional divider
---------------------------------------

The first landing of the fractional mode was read as a designer would, and its CI run on a clean clone was repeated. The modulator, its registers, the C call, the logic cases and the modulator's fault held, but the fractional divider was not yet usable. The plan was changed before the divider was built again.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V20
     - A 40 to 60% duty of the fractional fdiv made div_mmd carry a half-cycle timer of 14 kit flip-flops, five mux4 and a latch, most of its devices and most of its CPU. The counter and the reference-loss detector need only the fall well away from the rise.
     - serious
     - The timer is gone. fdiv's high phase comes from the chain's own end-of-cycle signals (V21).
     - fracdiv's high phase at each modulus at tt, ss and ff: 4.02 to 10.37 input periods, within 0.06 of 4 + 4·p2 + 2·p1 + p0 (16 to 31) and 4 + 2·p1 + p0 (12 to 15) at the fastest setting.
   * - V21
     - end3 rises four input periods before end2, so an output taken from end3 above 15 and from end2 below 16 gives one period of M + 4 at every step down across 15/16 and M - 4 on the way back.
     - serious
     - fdiv rises at the load point, end2's rise, in both ranges, and falls with the last active cell's modout.
     - fracdiv's crossings of 15/16 and 12/31 both ways and the modulator's own output at N_int = 16, counted between rises of fdiv at both VCO settings: 0 miscounts at tt, ss and ff.
   * - V22
     - A flip-flop that retimes end3 cannot meet setup within one input period at ss, and the first long period after short ones counted 32 when the last cell waited on stopped dynamic nodes.
     - serious
     - Only the rise is retimed, from end2, by a kit flip-flop clocked from the first cell's clock node. The last cell is held statically (fo low, modout high) while the extension leaves it out.
     - fracdiv at the fastest setting: end2 ahead of the retiming clock edge by 337.6, 384.6 and 223.7 ps at tt, ss and ff against a Liberty setup of about 0.07, 0.24 and 0.04 ns; the rise's delay from its VCO edge spreads by 11.6, 22.7 and 6.1 ps over the sequence, which the next part's event model is to carry.
   * - V23
     - The fractional sequence inside the divider bench would be rerun by the divider fault, and the chain's devices made the integer runs several times as long.
     - serious
     - fracdiv is a bench of its own that no fault reruns. The loop decks, the divider bench and the start-up bench leave the held chain out behind its gated buffer, which stays on the tap; in the start-up run at tt the chain moved the ring's frequency by at most 0.03% in any 40 ns window.
     - The chain's cost was measured in 150 ns of the whole top at tt (108.5 s of CPU with the chain held against 50.7 s without, the same time points) and in the start-up deck run to a fixed 2.3 us at tt (671.9 s against 319.4 s, the ring's frequency within 0.03% in every 40 ns window). The CI runs of commit a803392 exited with 0, but held to two cores it took 119 min 25 s and 230.3 CPU-minutes, fracdiv 56.4 of them, and the run of commit e6e2312 with further savings 118 min 37 s and 225.3 CPU-minutes, fracdiv 61.7: the two-core budget is not met and stands in signoff/pending (README, CPU and wall time; Design failures, Continuous integration over its two-core budget).

Review of the fractional divider in the top and of the CI budget
-----------------------------------------------------------------

A clean clone of the landed fractional divider was run as CI runs it, held to two cores and on eight, and its benches were read. The divider counted every period of its sequence, but its bench was CI's longest run, a start with fractional mode set before the PLL was enabled was not covered, and the benches' CPU did not fit the two-core budget. The table holds the findings that are fixed, and V24 from the review before it. V31 (the ring's creep) and V32 (the start of the fractional transistor loop) are not yet fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V28
     - fracdiv ran the extracted ring and the integer divider through about 2,600 input periods a corner at 50 points a period: 54.2 CPU-minutes in a two-core run, more than every other block bench together, and on eight cores it started 17 minutes into the run and ran 27 minutes a corner.
     - serious
     - Short probes of the loaded ring read the tap's period, duty cycle and 20 to 80% edges. A kit clock inverter, fed by a pulse through 1 kohm at 0.95 of the ring's period and loaded so that its edges are no faster than the ring's, then clocks the chain through the sweep, the crossings, the steps and the start runs, with its duty cycle trimmed to the ring's in a short run with the chain counting. Its runs step at most a tenth of the fastest setting's period, and the modulus bits change 2.4 to 2.5 ns after the fall of fdiv through an RC delay rather than event-driven buffers, whose events cut the step. Only the modulator's 16 cycles run on the ring at 50 points a period, where the setup margin and the delay spread are read. The integer divider bench is driven the same way, and frac_divider_counts stands beside the loop-level rows.
     - fracdiv alone at tt, ss and ff (signoff sim on commit 90d93b9, 25 December): 0 miscounts over 100, 100 and 99 periods, the inverter's edges 1.04 to 1.16 times the ring's after the trim and its duty cycle within 0.11 points of it. It took 17.5 CPU-minutes over three corners alone on the machine and 21.9 beside other runs, against its envelope of 18 (Design failures, Continuous integration over its two-core budget). In the eight-core run of ``.ci/run`` on commit 33bd3f6, on the merged core and a machine running at about half the speed, it read the same counts and took 52.4 CPU-minutes. The divider bench counted right at tt, ss and ff and at the four crossings, and its fault still gives 18 miscounts at tt.
   * - V30
     - frac_en comes straight from its register, so fractional mode set before the PLL is enabled released the cells with their clock stopped for the 1 us bias wait, and the ring then started them from whatever state leakage left. A start from the operating point had divided by M - 1 at every modulus.
     - serious
     - Two static reset flip-flops on the chain's clock hold the cells until the clock runs, fdiv first rises at the first load point after the release, and the modulus latches are open while end2 is high, so the first period counts the bits presented.
     - fracdiv's start runs at tt, ss and ff in the same run: frac_en raised 1 us before the clock starts and at four phases of a running clock's period, 0 miscounts from the first rise of fdiv. The forced start from the cells' state in which the chain before this fix counted M - 1 counted right from its second, second and first period. The start runs alone at ss_cold and ff_hot_low (signoff sim of fracdiv_starts, 25 December): 0 miscounts, the forced start right from its first and second period. The mechanism that held the old chain in that state is not found (Design failures, Fractional divider released with its clock stopped, and its first period after a start).
   * - V24
     - The PFD's flip-flops had only their own reset, so the supply ramp chose their state, and a loop start at another ratio than CI's found up high after the bias run.
     - serious
     - The first gate after the reset nand is a nand with en_pump, so both flip-flops are held reset while the pumps are off and the reset pulse keeps its path. The event model's PFD is held the same way.
     - make pfdstart, the loop bench's bias run at N = 16, 18 and 20 at tt, ss and ff, printing the PFD's state: every start at N = 16, 18 and 20 at tt, ss and ff ended with up and dn low. At ss the bias run first left dn high at all three ratios, from a late edge of the held divider, and the bench's one reference edge cleared it (signoff sim of each run, 25 December).
   * - V29
     - The merged core's instances carried m alone, so each moved in a mismatch run as one finger, and the merge of the remaining fingers changed every device's draw.
     - serious
     - Merged transistors, resistors and MIM capacitors carry the kit's own count (mult, mf) equal to m, and the decoupling and vcm capacitors are one counted instance each. The varactor's count also multiplies its charge and signoff's extraction check reads m alone, so merged varactors keep m and one finger's mismatch (a tool row in the pending list).
     - The merge's unit tests on a two-finger cell. The vco bench within 0.03% of Magic's unmerged netlist in every frequency, tuning, overlap, power and tap figure, Kp within 0.44% (signoff sim vco at tt, ss and ff, 25 December). The mismatch run on the merged netlist as a new draw: 20.7 to 74.6 ps at tt, 14.7 ps rms (signoff sim pfdcp at tt with its 16 samples, 25 December). The same samples at ff put two of 16 over 100 ps (Design failures, Static phase error at ff over the limit in a mismatch draw).
   * - V33
     - The first CPU envelopes summed to about 177 CPU-minutes, over what two cores run in 90 minutes, and no bench's CPU was held against its envelope.
     - serious
     - make cpu prints each bench's CPU beside its envelope. fracdiv and the divider bench run their sequences from the inverter, and the divider bench with its fault falls from 13.5 to about 5 CPU-minutes.
     - make cpu in the runs of ``.ci/run`` (README, CPU and wall time), each bench beside its envelope. The eight-core run of 6716535 took 31 min 38 s and 162.7 CPU-minutes and the two-core run of 62d97a5 80 min 51 s and 152.0 CPU-minutes, both inside their budgets. The eight-core run of 33bd3f6, on the merged core with the PFD's reset, took 53 min 25 s and 334.6 CPU-minutes on a machine that ran the same decks at about half the speed, with every bench over its envelope; its two-core run is not measured, and the budget is back in the pending list until both are measured again.

What was run
------------

The covering runs of V13, V14 and V16 are the benches of the run of ``.ci/run`` on a clean clone of commit 0b757ea with an empty HOME on eight cores (README, Results and CPU and wall time), at tt, ss and ff, with the VCO core extracted from its drawing and every other block as its schematic. It exited with 0 and SIGNOFF OPEN on the pending rows only. The same commit held to two cores exited the same way after 81 min 19 s, with the same value for every figure.
The design runs of V13 to V15 (make lock, make noise, make modelcheck and make -j 4 bringup) ran on commit a1d4c27, whose circuits, model and parameter sets are those of 0b757ea, and make crossings, make margins and make -j 2 taps on commit 5ef2cc0, which has the same circuits and older parameter sets that those targets do not read.
The rows V11, V12 and V17 to V19 were covered by the two runs of ``.ci/run`` on commit 2b79412 and ``make lock`` on a fresh clone of it. The spur step study was not rerun since the parameter sets before the smaller Cp, and it did not confirm the 20 ps step.

The covering runs of V20 to V22 are signoff sim fracdiv at tt, ss and ff on the circuits of commit ff871d3 with the extracted core (24 December), and those of V23 are the runs named in its row.

The covering runs of V24, V28 to V30 and V33 are the runs of ``.ci/run`` on clean clones and the signoff sim runs named in their rows, on eight cores and held to two, and signoff sim of the start runs alone at two crossings (25 December), with the VCO core extracted from its drawing and every other block as its schematic.

The covering runs of Q1, Q4 and Q5 are the logic bench and the C unit tests in the two-core run of ``.ci/run`` on a clean clone of commit f4c03c6 (exit 0, 78 min 39 s) and the eight-core run of commit 187a5b3, and that of Q2 is fracdiv with the benches named in its row. Q3 has no covering run yet.

No block other than the VCO core is drawn, so no other block has an extracted figure.
