Design review
=============

The plan was reviewed before any circuit was designed, by readers who had only the requirements and the plan.
Each finding below was worked by hand from a concrete case and fixed in the plan before design started.
A second reading of the plan and the specification added the cases S1 to S4.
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
     - The schematic carries junction areas and wire loads estimated from a floorplan (vco_wires), and the range is budgeted at 0.8 of that loaded schematic.
     - vco bench at tt, ss and ff on the loaded schematic. The extracted core is not drawn yet.
   * - R2
     - A 2:1 bank cannot reach both 1.25 GHz at ss and 0.70 GHz at ff, and a 3.3:1 bank with the first varactor leaves band 63 with 1.3% overlap.
     - serious
     - A 3.3:1 bank, and an integral varactor that tunes at least 10% at band 0 and 3% at band 63.
     - vco bench (bank_ratio, tune_b0_pct, tune_b63_pct, overlap_min_pct) at every corner.
   * - R3
     - A 64-cycle count resolves 1.6%, so the search can end one band and 1.6% off target, leaving vint near 0.25 V at ff with N = 16 and no flag raised.
     - serious
     - The two 256-cycle trim counts check the window, the band moves one code when they do not bracket the target by two counts, and cal_fail comes from that second count.
     - Not run yet: the logic and the model are not built.
   * - R4
     - With Ki of 80 MHz/V and Ip*Rp topping out at 4.1 V, fc reaches only 1.13 MHz at ff near band 63 with N = 16.
     - serious
     - Rp of about 40 kOhm and Iu*Rp of about 0.16 V, so Ip*Rp spans 1.3 to 6.2 V.
     - pfdcp bench (iprp_code0_v, iprp_code31_v). The bandwidth rows wait for the model.
   * - R5
     - With Ii fixed, the loop zero moves 4.9:1 over the trim and the margin falls to 39 degrees at the lowest code.
     - serious
     - Ii is mirrored from the trimmed DAC (Ii = Ip/10), so the zero does not move with the trim.
     - pfdcp bench (ii_over_ip_code0, ii_over_ip_code31). The margin row waits for the model.
   * - R6
     - A Gray counter clocked on the rising edge of fdiv changes one clock-to-Q after the reference samples it in lock, so windows read 63 to 65.
     - serious
     - The counter and the reference-loss detector run on the falling edge of fdiv, whose duty cycle is held to 40 to 60%.
     - divshort bench (duty of fdiv). The logic is not built yet.
   * - R7
     - A 0.5 us pause of the reference inside a count corrupts the band or the trim with no flag.
     - serious
     - A reference detector that fires during a count restarts calibration, and cal_fail also covers a clipped trim and a trim difference outside its bounds.
     - Not run yet: the logic is not built.
   * - R8
     - Lock windows end in the reference domain, so with no reference the lock flag stays set.
     - minor
     - Lock clears when either reference detector fires, and the C code reads reference-present first and bounds every wait.
     - Not run yet: the logic and the C code are not built.
   * - R9
     - Band 0 at ff reaches about 2.75 GHz, above a divider designed for 2.6 GHz.
     - minor
     - The dividers are designed and checked up to 2.9 GHz at ff, and the divider clock of the logic is timed at 5.5 ns.
     - vco bench (f_fastest_mhz at ff) and divshort bench at 2.9 GHz, ff.
   * - R10
     - The Rp*Cp spread at ss, the varactor wells on vprop and the PFD's sampling delay cut the margin to 45.9 degrees at 2.5 MHz.
     - minor
     - The model includes the wells and the sampling delay, and the trim keeps fc at ss under 1.8 MHz.
     - Not run yet: the model is not built.
   * - R11
     - The active-inductor bias modulates the ring directly, and a small mirror alone would give about 9 ps rms.
     - minor
     - The bias reaches the active inductors through an RC-filtered mirror with large devices.
     - vco_core netlist. The jitter estimate by source waits for the model.
   * - S1
     - At a slow die with N = 20, the search's first step runs fdiv near 25 MHz, the same rate as a reference/2 toggle, so a detector sampling that toggle on fdiv sees a constant level and restarts calibration for ever.
     - serious
     - The detector watches a reference/4 toggle, which still changes within 16 divider cycles at the fastest fdiv, and a logic case sweeps the VCO through 25 MHz times N.
     - Not run yet: the logic is not built. Listed in the pending list.
   * - S2
     - A loop held 1% off frequency at a control rail reads windows of 63 or 64, so lock is never dropped although the loop slips a cycle every hundred reference cycles.
     - serious
     - The count error is accumulated across windows from the moment lock is declared, and lock drops when the total reaches two edges. A logic case holds a steady 0.5% error.
     - Not run yet: the logic is not built. Listed in the pending list.
   * - S3
     - With 28 MHz/V at N = 16, two 256-cycle counts can read a difference of 6 where the true one is 7.2, the trim then asks for more than the top code, and cal_fail is set on a good part about one start in six.
     - serious
     - iptrim is clamped at its end code, and cal_fail comes only from the difference bounds, widened by one count at each end. The logic case runs over many starting phases of fdiv.
     - Not run yet: the logic is not built. Listed in the pending list.
   * - S4
     - No bench starts the bias or the ring from cold, so a bias that is slow or stuck after en_bias passes every row.
     - serious
     - The startup bench ramps the supply from 0 V, raises en_bias and, 1 us later, en_vco on the whole IP. The ring's frequency settles within 0.5% in 170 to 200 ns (tt, ss, ff), mostly while the middle tap recovers from the varactors' charge, so the sequencer must wait 16 reference cycles (320 ns) before its first count.
     - startup bench rows startup_ring_starts and startup_settles at tt, ss and ff, and the biascheck bench. Feeding the settling into the cold-start model waits for the model.
