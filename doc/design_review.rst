Design review
=============

The plan was reviewed before design work, as recorded in the design review of the architecture (findings DR1 to DR8 and the minor findings). A second reading of the plan and the specification added six cases (S1 to S6). Neither review simulated anything; the runs named below were made here afterwards. The table keeps each finding with its failing case, its severity, the fix taken in the plan or the design, and the test or run that covers it. Where that test comes with a later part of the work, the row says so.

Severity: high means a row of the specification or a specified function fails; medium means a row loses its margin; low means no row is at risk.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - Presets at 0.50 and 0.70 V put lock near the ring's threshold, where the gain is 4 to 16 GHz/V, so supply ripple, jitter and bandwidth all fail.
     - high
     - Control range 0.65 to 0.90 V at 1.14 V, presets at 0.66, 0.70 and 0.74 of VDD, ring gain at most 3.5 GHz/V in the lock window, pump and pass device designed for 0.24 V of headroom.
     - Ring bench (kvco_max_ghz_per_v at every corner: 3.57 GHz/V at ff_cold, listed in signoff/pending) and the supply_ripple row (ripple bench: met at tt and ff_cold, 13.5 ps at ss_hot, listed).
   * - DR2
     - Counts of feedback-divider edges already scale as Kvco/N, so a code of K·N/Δc made the loop gain proportional to N and no K held both N = 12 and N = 20.
     - high
     - Counts are div2 edges through the 4-bit prescaler, which carry no N, and icode = round(K·N/s).
     - Not built yet: a logic-bench case with equal counts at N = 12 and N = 20 and the model's bandwidth rows over every N come with the sequencer and the model.
   * - DR3
     - The loop was centred without the regulator's 25 MHz pole, and phase margin stood in for peaking, so peaking reached 1.5 dB at ff_cold with bcs passives.
     - high
     - Loop sized with the regulator's closed-loop response and the RC corners, R·C1 about 0.8 µs, peaking judged directly.
     - Not built yet: the model rows bandwidth_low, bandwidth_high and peaking at every corner.
   * - DR4
     - A two-tap secant differed from the local gain by up to 20%, presets charged C1 through R, and 20 µA sat at the bottom of a coarse pump DAC.
     - high
     - Three presets and the local slope of a parabola, presets on C1's top plate from at most 300 Ω, 7-bit pump with a 0.25 µA LSB and codes of 32 or more.
     - Presets bench (settling of each tap into 180 pF) and pump bench (current per code). The gain computation comes with the sequencer and the model.
   * - DR5
     - At ss_hot the chosen band ran near div2's limit at the high preset, and a swallowed edge drove the rail to its top with no error flagged.
     - high
     - Release from the low preset, so acquisition runs from below. div2 and lvlshift must divide correctly up to band 7 at the top of the control range.
     - Ring bench (div2_ok at band 7 and the top of the range, 1 at tt, ss_hot and ff_cold); the loop run at tt releases from the low preset and locks.
   * - DR6
     - With no reference at reset the ring never ran and nothing was flagged, and a dropout in lock wound the output down through every frequency.
     - high
     - Bias, regulator and low preset come up from reset release, loss of reference holds the pump and sets a pin and a sticky bit, clk_out is gated while unlocked.
     - Not built yet: cocotb cases for reset with no reference, dropout in lock and return of the reference.
   * - DR7
     - The jitter budget took the loop resistor and regulator at a low gain and left the stretch row out of reach.
     - medium
     - Ring gain limit of DR1, R about 4.5 kΩ, regulator noise at most 5 nV/√Hz, every term at the largest local gain of its corner.
     - Edge timing-noise estimates of refbuf and div2 (benches/edge_noise.py, tt). The jitter rows come with the model.
   * - DR8
     - At codes of 4 to 10 the mismatch term of the static phase error doubled and the total reached 59 ps.
     - high
     - Pump codes of 32 or more (DR4).
     - Pump bench at the lowest code, 32 (row static_phase_error, met at every corner), and its 20-sample mismatch run (row static_phase_error_mismatch, 69.1 ps worst, listed).
   * - Minor
     - The regulator's phase margin with the ring load was estimated at 27 to 53°.
     - medium
     - At least 60° at every corner.
     - Regulator bench (reg_phase_margin_deg, tt).
   * - Minor
     - The transistor loop is nearer 300 devices than 200, about 15 minutes a corner.
     - low
     - Corners run in parallel, and the run records its CPU time.
     - Loop bench (cpu_time_s).
   * - S1
     - Released with no reference, the sequencer has no clock, so the prescaler's enable stays low and a detector counting prescaler edges never sets lor, at power-up or between count windows in lock.
     - high
     - The prescaler has a tick output, an always-running divide-by-16 of div2 that no enable or clear stops, which clocks the detector.
     - Prescaler bench (tick through two count windows). The detector's cocotb cases come with the sequencer (doc/sequencer.md).
   * - S2
     - In lock a window whose edges differ by 50 ps from 1280 ns can count 639 or 641 for ever, so locked never rises.
     - high
     - Accept 32·N ± 1, with the PFD pulse test over the whole window.
     - Not built yet: rule in doc/sequencer.md, case in the logic bench.
   * - S3
     - A binary bank with steps of at most 1.15 reaches only 2.05 times band 0, so ff_cold and ss_hot targets contradict each other and N = 12 ends in cal_fail.
     - high
     - The three band bits are decoded to seven geometrically graded capacitors a node, with the step set from the ring's corner spread.
     - Ring bench at every corner (coverage and overlap rows).
   * - S4
     - Calibrated at 1.26 V and run at 1.14 V, vctrl stays above the control range and the pump current falls 9.5%, so bandwidth can leave its window.
     - medium
     - Not fixed yet. The presets and pump bias still scale with VDD.
     - Listed in signoff/pending.
   * - S5
     - Count quantisation of the parabola's slope reaches 8.7% at N = 12, against 1.5% in the budget.
     - high
     - Gain counts over at least 168 cycles of div2 edges.
     - Not built yet: rule in doc/sequencer.md, case in the logic bench.
   * - S6
     - The prescaler had no clear and dynamic storage, so a stopped count leaked or carried its old remainder into the next window.
     - high
     - Clear input pulsed before each window, static flip-flops that hold the stopped count.
     - Prescaler bench (two successive windows with a 400 ns wait), kept as the row prescaler_two_windows of signoff/cases.toml at tt, ss_hot and ff_cold.
   * - R2-1
     - Stand-ins at ring rate made the two-run loop bench cost as much as the whole loop.
     - high
     - Divider-rate stand-in fitted at the corner (run 1), 40-cycle transistor run from the lock voltage (run 2), CPU time printed for each.
     - Loop bench: tt and ss_hot run, run 1 587 and 330 CPU s, run 2 about 2075 CPU s each; ff_cold run 1 stops on its time step; cost listed in signoff/pending.
   * - R2-2
     - A band write while locked reached clk_out before the gate closed.
     - high
     - Shadow registers applied only with the gate closed and the pump on hold; one clk_out priority.
     - Logic bench cases for each write while locked and bypass, pd and lock in all six orders (22 cases pass).
   * - R2-3
     - cal_fail at the middle preset threw band 7 away for a slow extracted ring.
     - high
     - cal_fail only at the search ends with the extra count; band 7 kept.
     - Logic bench case slow_ring_ss_hot (ring at 0.8), cal_fail cases. On the extraction, the oscillator bench
       of signoff/oscillator.toml gives 2067.9 and 1650.6 MHz at tt and ss_hot at 1.14 V (doc/extraction.md);
       at ff_cold the drawn lvlshift stops at the top of band 7, so the row and the margin reset are open.
   * - R2-4
     - Lock could fall low on the rail where the ring gain is highest.
     - medium
     - Nearest-band search at 0.82 V, presets from vbg.
     - Ring bench relative gain at the lowest lock point (3.45, 3.05, 3.48 /V); bias bench vbg over supply (0.98% worst at the sign-off corners); lock_point rows at ss_cold.
   * - R2-5
     - lvlshift and the band decoder took ripple straight from vdd.
     - high
     - RC-filtered local supplies for the decoder, lvlshift and outbuf.
     - Ripple bench with each path's share: 7.08, 6.28 and 7.00 ps at tt, ss_hot and ff_cold.
   * - B1
     - The regulator bench used one favourable fixed load (58.3° and 22.9 MHz with the ss_hot ring load).
     - high
     - Load from the ring's measured current and dI/dV at both window ends, vref through the filter, recompensated.
     - Regulator bench: 73.6°, 78.3°, 67.1° and 45.7, 25.4, 76.3 MHz at tt, ss_hot, ff_cold.
   * - B2
     - The pump bench could not see the presets' leakage on the filter.
     - high
     - Presets held off on c1, zero on the filter charge; presets leakage mended (0.18 nA at ss_hot).
     - Pump bench at every corner.
   * - B3
     - The lock test accepted twice the static error and a moving tail.
     - high
     - Window at the run's end, one divider edge a reference edge, mean within 50 ps, drift below 10 ps.
     - tests/test_lock.py known-answer cases; run 1 at tt (-33.3 ps, drift -6.8 ps) and ss_hot (-28.5 ps, -8.3 ps).
   * - B4
     - The ripple bench used one lock point and took edges at lvlshift.
     - medium
     - Lowest lock point of each corner, edges at clk_out through outbuf.
     - Ripple bench at every corner.
   * - X1
     - signoff's extraction writes pre_layout=0 on every MOS device, which drops the kit's allowance for gate-to-contact and gate-to-Metal1 capacitance, so every extracted figure was optimistic by about a fifth (the drawn ring ran at 1.03 to 1.09 of its schematic).
     - high
     - tools/merge_fingers.py writes pre_layout=1 on the merged netlists that every configuration simulates; the tool's own extraction stays listed as extraction_pre_layout in signoff/pending.
     - tests/test_merge_fingers.py (pre_layout of every merged device) and tests/test_device_capacitance.py (9.0 fF of gate-to-drain capacitance on one ring NMOS); oscillator bench 1683.8, 1350.0 and 2141.7 MHz at tt, ss_hot and ff_cold.
   * - X2
     - doc/extraction.md kept Magic's per-finger netlist as a pessimistic bound, but its excess over the merged device is the model's fringe term, which the kit divides by ng.
     - low
     - The bound is dropped; the ratio table is redone per band and corner and the band-7 margin reset from it.
     - tests/test_device_capacitance.py: same junction capacitance in all three forms, per-finger excess within 3% of the fringe term; ring bench ratio 0.857 to 0.967 (doc/extraction.md).
   * - X3
     - The coupling MIMs of lvlshift had their bottom plate on the gate side.
     - medium
     - Bottom plate on the ring node (xc0 a0 p0). The extraction showed the plate was not what loads a0 and a1 (0.4 fF moved to p0); their 4.3 to 4.5 fF is wiring to vls and vss.
     - LVS of signoff/oscillator.toml; pex figures in doc/lvlshift-layout.md.
   * - X4
     - The two halves of lvlshift were not mirrored (n0 2.2 fF against n1 3.84 fF), which fits the duty cycle falling from 47.2 to 42.9% at tt.
     - medium
     - The p1 half is drawn as the mirror of the p0 half; n0 and n1 now carry 1.8 and 1.9 fF.
     - Ring bench on the extraction: lvlshift duty 49.0 to 51.1% at the lock points at tt, ss_hot and ff_cold, worst 46.3% over the sweep (doc/failures/lvlshift-drawn-ff-cold.md).
   * - X5
     - The static on and off tracks of lvlshift ran beside every fast net on Metal2 (n1 to on 1.55 fF), and x, y, n0 and n1 sat at 0.5 µm pitch.
     - high
     - on, off and cut rise on Metal3 to tracks above the vls rail; a vss track runs between x and y.
     - Oscillator bench on the extraction divides at tt, ss_hot and ff_cold and at the five crossings (doc/crossings.md); n1 to on 0.03 fF.
   * - X6
     - lvlshift's decap reached vls through one 1 µm Metal2 strap and 0.4 µm Metal1 bars.
     - low
     - Seven 2 µm Metal2 straps across every vls bar, joined to the Metal3 strap through 4 × 2 via blocks.
     - DRC and LVS of signoff/oscillator.toml. The extraction is capacitance only, so no bench sees the strap resistance.
   * - X7
     - Each ring stage reached the ground strap through two single-cut via stacks (about 13.5 Ω), and the only vss pin was about 130 µm away.
     - medium
     - Blocks of 2 × 2 cuts on each level, Metal4 rails run onto the strap, vss and rail pins beside the stages.
     - Resistance extraction of the ring outside CI: vss drop 20.7 to 21.2 mV mean and 56 to 57 mV peak before, 1.1 to 2.0 mV mean and 6.3 to 10.6 mV peak after (doc/ring_layout.md).
   * - X8
     - The loop, model, noise budget, ripple and spur still simulated the schematics of ring, lvlshift and div2 with estimated wire loads.
     - high
     - The drawn cells carry their layout and merged extraction in signoff/coreclock.toml and signoff/cases.toml; circuits/ lose the wire estimates. The model's ring windows now last for four edges at 0.7 of the guess, because the extracted band 7 at ff_cold runs at 0.79 of it.
     - `signoff run signoff/coreclock.toml` and `signoff run signoff/cases.toml` in CI, every row on the extraction.
   * - L1
     - A wide flag in the reference cycle in which a lock window ended left window_armed set, so the lock test waited for ever with clk_out gated (phase_step_at_window_end, step 0 cycles after cnt_en fell, RTL of 736fa1f).
     - high
     - Every window end clears window_armed, whatever the state (doc/failures/sequencer-lock-window-end.md).
     - Logic bench phase_step_at_window_end: relock in 142 to 146 cycles at each of the five delays.
   * - L2
     - Reference gaps shorter than lor's reach lengthened the window in hand. Gaps of 1, 2, 4, 8, 16 and 24 cycles in the middle-preset gain window at N = 16 gave codes 49, 46, 40, 30, 19 and 13 against 51 with lock declared, and a 12-cycle gap in a search window gave band 3 against 4 (reference_gaps, RTL of 736fa1f).
     - high
     - Both edges of tick are counted in Gray code and sampled on the reference. A window with a cycle more than one tick edge above its mean is counted again and sets the sticky lor bit. A one-cycle gap can still pass, about 4% of the code.
     - Logic bench reference_gaps: band 4, code 51 for gaps of 2 to 24 cycles, 49 for the unseen one-cycle gap.
   * - L3
     - A reference back for exactly three edges after a loss put the PLL clock on clk_out for 41 cycles with locked low. The every-cycle check also found one such cycle at each loss of lock in seven earlier cases (reference_bursts, RTL of 736fa1f).
     - high
     - The gate flop takes the next value of locked and closes on the same edge. clk_out's priority is checked in every cycle of every case.
     - Logic bench reference_bursts (bursts of 3 and 4 edges) and all 28 cases.
   * - L4
     - The divider register checked only wdata[3:0], so 0x0016, 0x0018, 0x0106, 0x8008 and 0xFFF7 were taken as P = 6, 8, 6, 8 and 7.
     - high
     - Only a word of 6 to 10 is taken. Any other sets the refused bit (div bit 4).
     - Logic bench div_write_illegal and div_register_sweep (every 16-bit word).
   * - F5, logic
     - A divider that stops with the loop closed drives the rail to the regulator's top. The RTL waited eight windows and flagged nothing (pump released for 200 cycles, lock after 23.2 µs), and the sampled model let the rail reach 1.317 V.
     - high
     - A lock window under 16·N sets the sticky stop bit (status bit 15) and reruns the search from the presets. The model clamps the rail at the supply less 70 mV and vctrl at the supply.
     - Logic bench divider_stop (div2 stopping above 1.3 GHz, N = 20): pump held after 93 cycles, rail at most 0.997 V, lock after 14.6 µs. tests/test_model_sampled.py.
   * - GAIN_K
     - doc/sequencer.md gave GAIN_K as 425 against 375 in the RTL, and what cal_fail does across a loss of the reference was not stated.
     - low
     - GAIN_K is set only in rtl/sequencer.sv and read from there. cal_fail holds through the loss and is taken again by the rerun on the reference's return.
     - tests/test_logic_reference.py; logic bench cal_fail_slow_ring.
   * - P1
     - No row held the pump's up/dn match, which the static phase error budget assumes, so a replica switch held off (up current a sixth below dn) would have reached only the long pump bench.
     - medium
     - pump_match holds the pump_static bench's up/dn mismatch over 0.65 to 0.90 V at 1.14 V to the architecture's 3% at every corner. tests/faults/pump_replica_switch_off.patch plants the slip.
     - pump_static at tt, ss_hot, ff_cold and the five crossings (0.47 to 1.58%), 17.4 to 19.6% with the patch. The faults check of signoff/coreclock.toml.
   * - T1
     - The locked output and status bit 0 are locked_reg and not lor, and lor comes from the tick domain without a synchroniser, so a register read can catch locked as it falls.
     - low
     - Not changed. lor can only clear locked, and the path is timed under the 6 ns tick-to-reference bound of flow/sequencer.sdc.
     - Flow bench worst setup path (lor to reg_rdata[0]), doc/flow.md.
   * - C1
     - The loop bench's transistor run took 40 reference cycles a corner, ten of them count cycles before the step, and was the largest part of CI. Its step started while the phase error was still 41 to 83 ps off the static value, against a model that starts settled.
     - medium
     - The step starts the ten count cycles, and edge 0 is placed at the settling run's static error, so the run is 750 ns in place of 950 ns. model_agreement moved from 5.77, 4.76 and 7.62% to 3.52, 2.81 and 3.48% (extracted cells), because the start is cleaner. The model run from each old run's own start agreed within 3.23, 2.49 and 5.43% (doc/failures/loop-step-cost.md).
     - Loop bench at tt, ss_hot and ff_cold; tests/test_lock.py.
   * - F3
     - The transistor run's locked was the settling run's lock test, the divide ratio of the count cycles and the sign of the pump's charge, so a ring without gain or a regulator whose input is held would still give locked = 1 on lock_typical and lock_every_corner.
     - high
     - locked also needs step_follows_model (the worst difference from the model over edges 1 to 30 within the model's own move at a loop gain 20% off, the smaller of ×0.8 and ×1.2), step_period_against_error (the divider period's correction against the error, summed over the count cycles, above the lock window's 100 ps) and step_rail_follows (rail against vctrl with a slope of 1 ± 0.2).
     - tests/test_loop_decision.py (a ring without gain, a held regulator input, a loop at half the gain and a correct loop, each told apart). Loop bench at tt, ss_hot and ff_cold in CI of 7bed56b, extracted oscillator: worst difference 82.6, 71.6 and 112.9 ps against 194.3, 203.3 and 188.9 ps, period correction 1850 to 1984 ps, rail slope 0.975 to 0.979, locked 1.
   * - F4
     - The model was started from rest while the transistor run started with its own phase and frequency error, and the start rail was interpolated linearly between fit points 50 mV apart (−558 ppm of frequency error at tt). At tt the transistors went from 241 to 49 ps over the count cycles and the model from rest to 113 ps, and nothing compared them.
     - medium
     - The start rail comes from the parabola of coreclock/ring.py (−8 ppm at tt in CI of 7bed56b), the model starts from the run's first phase error and start frequency error (model/loop.py held_start), and the comparison takes absolute errors at every edge of the count cycles and the step.
     - tests/test_model_loop.py (held-start tests), tests/test_loop_decision.py (start rail on a reversed table, own start); model_agreement at tt, ss_hot and ff_cold, 4.13, 3.58 and 5.64% in CI of 7bed56b.
   * - M1
     - model_agreement (step error at most 20%) passed loops that miss the bandwidth and peaking rows. Against the ss_hot model, R × 0.7 (1.54 MHz), R × 1.4 (3.25 MHz) and C1 × 0.5 (1.53 dB) gave 15.6, 16.2 and 7.8%.
     - high
     - The model's pump current and C1 are fitted to every phase error of the transistor settling run, from its own first error and start frequency, over at least 3·R·C1 after release (coreclock/response_fit.py). The fitted loop is held to 2.0 to 3.0 MHz and at most 1.5 dB, and the fit's residual to at most 10% of the run's rms error, so that a loop the model cannot follow does not pass on its fitted figures.
     - tests/test_response_fit.py (R × 0.7 and R × 1.4 miss fitted_bandwidth, C1 × 0.5 misses fitted_peaking, 400 ps of noise and a 3 MHz regulator miss fitted_residual, the nominal loop meets all three). Rows fitted_bandwidth, fitted_peaking and fitted_residual on the loop bench, in CI of 7bed56b 2.07, 2.10 and 2.32 MHz, 0.93, 0.86 and 0.95 dB and 2.91, 2.58 and 2.45% at tt, ss_hot and ff_cold (extracted oscillator).
   * - M2
     - The noise budget raised the ring gain to the corner's largest relative gain but kept the N = 20 code 58, a 2.53 MHz loop at ss_hot that the sequencer never sets. The sequencer's code for that gain is 53 (2.30 MHz).
     - medium
     - Every lock row is taken with its own code and its gain carried to 1.0 GHz (Kvco·20/N), rows at N = 20 at their own band and rail, and the worst total is kept (doc/noise.md).
     - tests/test_noise.py (test_loop_point_carries_the_relative_gain_to_the_output_frequency, test_rows_at_n_20_keep_their_band_and_others_meet_every_band, test_worst_pair_is_kept_in_both_orders); the jitter rows at every corner, 5.78, 7.26 and 4.99 ps at tt, ss_hot and ff_cold in CI of 7bed56b.
   * - M3
     - The ring's flicker took the total noise current into a node as one source, so the pull-up and pull-down devices, whose sensitivities have opposite signs, cancelled (ring term 1.99 ps at ss_hot).
     - medium
     - Each device's spectrum is taken from .noise and checked to add up to the total, and the flicker of each device is summed in power (ring term 2.75 ps at ss_hot).
     - tests/test_noise.py (test_flicker_of_devices_with_opposite_sensitivity_adds_in_power, test_device_totals_are_told_from_their_generators, test_device_spectra_must_add_up_to_the_total); the jitter rows.
   * - M4
     - The lock-time model started the bias at once and drove C1 from the presets through a fixed 300 Ω, so nothing held the sequencer's 48-cycle wait (960 ns) against the real start. At ss_hot the bias takes 370 ns to come within 1% and C1 943 ns to come within 0.1% of the middle preset.
     - medium
     - The model bench measures the start of bias and presets and the slowest one-tap moves at each corner on a short deck from release (benches/model/startup.sp). The sampled model ramps C1 to each preset in the measured time and keeps the regulator off until the bias has started, and the bench prints startup_margin_ns and preset_move_margin_ns.
     - tests/test_model_sampled.py, tests/test_model_measure.py (test_startup_times, test_startup_that_does_not_settle_fails), tests/test_model_bench.py (test_startup_margin_against_the_wait); rows startup_margin and preset_move_margin on the model bench, 338, 17 and 492 ns and 274, 226 and 160 ns at tt, ss_hot and ff_cold in CI of 7bed56b (bias and presets schematic).
   * - M5
     - The pfd term counted the up flip-flop alone, and the pump's white level was the minimum of its spectrum over 1 kHz to 200 MHz (0.53 of its in-band level at every corner).
     - medium
     - The pfd is run at up and dn, added in power. The gated pump noise is the aliased sum over the pump's spectrum to 100 GHz under a trapezoidal gate with the measured pfd edges.
     - tests/test_noise.py (test_source_spectra_count_both_pfd_outputs_and_both_lvlshift_paths, test_both_pfd_outputs_are_measured, test_gated_white_noise_keeps_the_mean_square_of_the_gate, test_gated_slow_noise_scales_with_the_duty_squared, test_gated_noise_does_not_take_a_dip_above_the_band_as_its_floor); the jitter rows.
   * - LP1
     - vbg followed the NMOS threshold, so at ss_cold lock sat at 1.05 V: 84.7 ps static phase error, 54.4 ps p-p ripple.
     - high
     - Threshold-difference reference in bias (doc/failures/lock-point-slow-cold.md).
     - Rows lock_point_static_phase_error and lock_point_supply_ripple at ss_cold.

Slips planted in the measurement code
-------------------------------------

A reading of the measurement code planted 59 slips, one at a time, and 13 passed the test suite. Six noise tests compared values of 1e-19 to 1e-31 with pytest.approx(rel=...) and its default abs of 1e-12, so they could not fail. Every approx on a small value now has abs=0 or a scaled value. Each of the 13 slips below was planted once more as a patch on a copy of the project, outside the repository and outside CI, with a first line that names it a deliberate test bug, and the whole suite was run on the copy. The table names the tests that failed.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Slip
     - Failing tests
   * - Ring noise density divided by ω instead of ω²
     - tests/test_noise.py: test_ring_density_of_white_noise, test_source_spectra_count_both_pfd_outputs_and_both_lvlshift_paths
   * - ISF not squared in the white term
     - tests/test_noise.py: test_constant_sensitivity_passes_white_and_flicker_alike, the sinusoidal-sensitivity test, test_flicker_of_devices_with_opposite_sensitivity_adds_in_power
   * - Pump noise gated by d instead of d²
     - tests/test_noise.py: the three test_gated_* tests
   * - Celsius used as kelvin
     - tests/test_noise.py: test_thermal_current_of_a_resistor
   * - White floor left in the flicker
     - tests/test_noise.py: test_white_and_flicker_of_a_device_spectrum
   * - Budget Kvco taken at the reference instead of the output frequency
     - tests/test_noise.py: test_loop_point_carries_the_relative_gain_to_the_output_frequency
   * - lvlshift path dropped from the budget
     - tests/test_noise.py: test_source_spectra_count_both_pfd_outputs_and_both_lvlshift_paths
   * - Loop stability judged by the real part of the poles
     - tests/test_model_loop.py: test_poles_outside_the_circle_with_small_real_part_fail (a pair at −0.91 ± 0.44j, magnitude 1.011). test_unstable_loop_fails still passes with this slip, because its loop also fails by the real part.
   * - benches/model_bench.py reporting the smallest peaking of its rows
     - tests/test_model_bench.py: test_worst_rows_in_either_order (both orders), test_corner_figures_report_the_largest_peaking
   * - The faster of the two regulator points kept
     - tests/test_model_measure.py: test_slower_regulator_point_sets_the_model (heavy and light)
   * - Loop delay without div2's, dropped where model/measure.py sums it or subtracted in loop_values
     - tests/test_model_measure.py: test_corner_delay_counts_div2_and_the_chain
   * - Lock window one edge short
     - WINDOW = 31 fails test_loop_200_ppm_fast_is_not_locked. A window shifted one edge earlier passed the old suite and now fails tests/test_lock.py: test_lock_window_holds_the_last_32_reference_edges. The sequencer's own lock windows (rtl/) were not part of this reading.
   * - lock_rail on a reversed table
     - tests/test_loop_decision.py: test_start_rail_lies_on_the_parabola_of_the_fit and test_start_rail_of_a_reversed_table_is_the_same (np.interp put back fails both, a lookup without the sort fails the second)
