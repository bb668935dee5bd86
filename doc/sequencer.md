# Start-up sequencer

The sequencer (rtl/sequencer.sv) brings the loop up from reset release, picks the ring's band, measures the ring's gain in that band and sets the pump code, then declares lock and watches for loss of lock and loss of reference. It is clocked by refclk, the buffered 50 MHz reference, and its register port is synchronous to that clock. The register block is in rtl/registers.sv, the prescaler window in rtl/count_window.sv, the loss-of-reference detector in rtl/ref_monitor.sv and the gain arithmetic in rtl/gain_calc.sv.

## Ports

Bus bits map onto the pll top level by index (ic[0] is ic0, psel[1] is psel1).

| port | direction | function |
|---|---|---|
| clk | in | refclk |
| rst_n | in | asynchronous reset, released from the reference side two edges after the pin |
| reg_write, reg_addr[1:0], reg_wdata[15:0], reg_rdata[15:0] | in, in, in, out | register port, with reg_rdata combinational from reg_addr |
| en | out | bias, vbg, regulator and ring; high from reset release unless powered down |
| psel[1:0], pen | out | preset select (00 low, 01 middle, 10 high) and preset enable |
| hold | out | pump tristated |
| ic[6:0] | out | pump code |
| band[2:0] | out | ring band, 7 the fastest |
| p[3:0] | out | divider, N = 2P |
| cnt_en, cnt_clr | out | prescaler enable and clear |
| q[3:0] | in | prescaler count |
| tick | in | free-running divide-by-16 of div2 |
| wide | in | lockdet flag, moved on the falling edge of refclk |
| gate, bypass | out | outbuf gate and reference select |
| lor | out | loss of reference |
| locked | out | lock, low whenever lor is set |

## Registers

| address | register | bits | access |
|---|---|---|---|
| 0 | ctrl | 0 pd, 1 bypass, 2 band_override_en, 3 restart | read and write; restart reads 0 |
| 1 | div | 3:0 P, 4 refused | read and write; refused is read only |
| 2 | band | 2:0 band | writes the override band; reads the band on the ring |
| 3 | status | 0 locked, 1 lol, 2 lor, 3 cal_fail, 7:4 state, 14:8 icode, 15 stop | read; writing 1 to bit 1, 2 or 15 clears that sticky bit |

P resets to 10 and every other bit to 0. The state field counts 0 start, 1 calibrate, 2 search, 3 end count, 4 gain, 5 calculate, 6 release, 7 acquire, 8 locked, 9 cal_fail, 10 no reference, 11 close, 12 power-down.

A write to div is taken only if the whole word is 6 to 10. Any other word keeps the old P and sets refused, and the next accepted write clears it. The sticky bits are lol (loss of lock), lor (a loss of reference, or a count window repeated after a reference gap) and stop (a stopped divider).

## Start-up

Every count is of div2 edges through the prescaler. A window clears the prescaler, leaves one quiet cycle, raises cnt_en for exactly 32 or 64 reference cycles and reads {upper bits, q} two cycles after cnt_en has fallen. The upper eight bits are counted inside the sequencer on the falling edge of q3 and cleared by cnt_clr.

1. Bias, vbg, regulator, the ring and the middle preset come up from reset release, with no clock needed, so that tick runs and a missing reference is seen. We then wait 48 cycles.
2. Band search at the middle preset. A binary search over band[2:0] looks for the fastest band whose 32-cycle count is at most 16·N. Its last passing trial is that band and its last failing trial is the next faster band, so both counts are in hand when the search ends and the band whose count is nearer the target is kept. Each trial takes 8 cycles of settling and 32 of counting.
3. Gain. Counts over 64 cycles are taken at the low, middle and high presets, each after at least 20 cycles of settling, and the pump code is computed from them as below.
4. The preset returns to the middle, and after 20 more cycles pen and hold fall, which releases the loop.
5. Lock test. Back-to-back 64-cycle windows run with the loop closed. Lock is declared when one window counts 32·N ± 1 and lockdet flagged no pulse in it.

A run at N = 20 around the model's typical set went through these steps as follows (startup_n20, `make logic`, model).

| step | starts at, from reset release | length |
|---|---|---|
| start | 0 | 1.0 µs |
| band search | 1.0 µs | 2.7 µs |
| gain | 3.7 µs | 5.3 µs |
| code calculation | 9.1 µs | 1.5 µs |
| release | 10.6 µs | 0.4 µs |
| lock test | 11.0 µs | 2.8 µs (two windows) |
| locked | 13.82 µs | |

The 48-cycle wait (960 ns) must cover the start of the bias and of the presets, which pull C1 up from 0 V. The model bench measures both at its corner on a short deck from reset release, and the sampled model ramps C1 to each preset in exactly the measured time and keeps the regulator off until the bias has started. It prints startup_margin_ns, the wait less the time for C1 to come within 0.1% of the middle preset. That time was 622, 943 and 468 ns at tt, ss_hot and ff_cold, which leaves 338, 17 and 492 ns (model bench on the schematic, `signoff sim signoff/coreclock.toml model` at each corner on c6c5a14). The first count window opens 61 cycles after release, so 260 ns more remain before anything is counted. preset_move_margin_ns gives the same for a one-tap move against the 20 cycles before a gain window, at least 160 ns at those corners.

## Pump code

The code is icode = round(K·N/s), where s is the slope at the target count 32·N of the parabola through the three 64-cycle counts (counts per tap) and K is the parameter GAIN_K of rtl/sequencer.sv, now 375. The parameter is set there only, and benches/logic/reference.py and model/sequencer.py read it from that file. The RTL does this in integers, and the model must predict the code with exactly the same steps:

- span = high − low, bend = high − 2·mid + low and x = span² + 8·bend·(32·N − mid)
- if x ≤ 0 (the parabola never reaches the target), x = span², the chord slope
- r = floor(sqrt(16·x)), which is 8·s to within one count
- icode = floor((8·K·N + floor(r/2)) / r), limited to 1 to 127, and 127 when r = 0

The two products share one shift-and-add multiplier, and the square root and the division are sequential too, one bit a cycle. The whole calculation takes at most 73 cycles. benches/logic/reference.py holds the same arithmetic in Python (gain_code), with tests in tests/test_logic_reference.py.

## Ends of the search

cal_fail is set only at the two ends of the search, and only after one extra 32-cycle count there.

- If every trial passed, band 7 is counted at the high preset after 20 cycles of settling, and cal_fail is set if that count is below 16·N. Otherwise band 7 is kept, because the target lies below the high preset.
- If every trial failed, band 0 is counted at the middle preset. If it fits, the nearer of bands 0 and 1 is kept. If not, band 0 is counted at the low preset and cal_fail is set if that count is above 16·N.

After cal_fail the sequencer stays with locked low, hold high, the gate closed and the middle preset on C1, until a write, a restart or the return of a lost reference reruns it. While the reference is missing, cal_fail stays set. It is cleared when the search reruns on the reference's return and set again if that search fails too.

## Lock and loss of lock

Once locked, the windows continue. Loss of lock is taken when a window counts 32·N ± 4 or further out, or at once when wide is seen. lockdet's threshold spreads from 0.6 to 1.5 ns, so every PFD pulse of 2 ns or more raises wide. On loss of lock, locked falls, the sticky lol bit is set and the lock test starts again with the same band and code. Every window end is taken whatever the state does with it, so a wide flag in the cycle in which a window ends cannot leave the lock test waiting for a window that has already closed.

If the lock test fails in eight windows in a row (about 11 µs), after release or after a loss of lock, the sequence reruns from the band search. Without this rule a band that can no longer reach the target would leave the loop unlocked for ever.

## Modes

Writes to div, band, band_override_en and pd, and a restart, go to shadow registers. The sequencer first clears locked and holds the pump. It applies the shadow values only after the PLL clock has been kept off clk_out for two full cycles, either by the closed gate or by bypass. A band or divider change therefore never reaches the spine. The sequence then reruns from the band search, or from the 48-cycle start after power-down. With band_override_en set, the search is skipped and the gain is measured in the written band. A band write while band_override_en is clear has no effect on the ring.

clk_out follows one priority. With bypass set it is the reference, in power-down too. Otherwise it is the PLL clock while locked, and otherwise it is low. The gate is computed from the next value of locked, so it closes on the same reference edge on which locked falls, and no cycle of the PLL clock follows. Bypass is entered and left by closing the gate, waiting two cycles, switching the outbuf select, waiting two more and reopening the gate, so the select never moves while the gate is open. Power-down clears en, which turns off bias, vbg, regulator and ring, cuts lvlshift's supply with clk held low and holds div2's output high, and keeps the registers.

## Loss of reference

The detector in rtl/ref_monitor.sv is clocked by tick. The reference side toggles a heartbeat that the tick side acknowledges, which works for any ratio of the two clocks. After 16 tick edges without a heartbeat, lor is set. lor acts directly, without the reference clock, on three outputs: it raises hold, so vctrl and the output frequency hold, and it clears locked and the gate, so clk_out stays low unless bypass is set.

Note that lor stays set until the reference side has acknowledged it. When the reference returns, the sequencer first sees the acknowledgement request, clears its own locked, sets the sticky lor bit and then acknowledges. Only after that does lor fall, so locked cannot pulse high and the sticky bit is set before it can be read. The sequence then reruns from the band search, without the 48-cycle wait, because the ring has kept running. The same path covers a reference that is missing at reset.

## Reference gaps

A gap in the reference shorter than lor's 16 tick edges (about 30 cycles at N = 16) stops the sequencer's clock while the prescaler keeps counting, so the window in hand counts for too long. On the RTL of 736fa1f, a 4-cycle gap in the middle-preset gain window at N = 16 moved the code from 51 to 40 with lock declared, and a 12-cycle gap in a search window gave band 3 against 4.

Every count window is therefore checked for gaps. ref_monitor counts both edges of tick in two 5-bit Gray counters, and the reference side samples them through two flip-flops and keeps the largest number of tick edges seen in one reference cycle of the window. A cycle sees at most one edge more than the window's mean rate, count/(8·cycles). A cycle that saw more than one edge above the mean, with 1/64 of margin, spanned a missing reference edge. Such a window is discarded and counted again with its full settling, and the sticky lor bit is set. In the lock test it counts as a failed window.

The check resolves one tick edge, which is eight div2 edges, so the shortest gaps can pass. A one-cycle gap is seen at some phases of the tick against the reference only. A gap of two cycles is seen unless the tick rate lies within 1/64 of a whole number of edges a cycle, and longer gaps are always seen. The residual error is therefore one missed reference edge, which moves the code by about 4%. In reference_gaps (N = 16, gap 30 cycles into the middle-preset gain window) the one-cycle gap passed and gave code 49 against 51, and gaps of 2, 4, 8, 16 and 24 cycles were seen and gave 51.

## A stopped divider

div2 and lvlshift must divide up to band 7 at the top of the control range, which covers every preset, so the divider can stop only with the loop closed and the rail above the control range. The PFD then sees no feedback, the pump drives the rail to the regulator's top, and the ring stays above the divider's limit, so the loop cannot recover by itself. tick stops with the divider, so lor cannot be set either.

A lock-test window that counts under 16·N, half the lock target, is taken as a stopped divider. The sticky stop bit is set and the sequence reruns from calibrate, which holds the pump and puts C1 back on the middle preset, so the ring slows into the divider's range and the band search runs again. Locked has already fallen on the first wide pulse, so clk_out stays low from the stop until the new lock. In divider_stop (N = 20, div2 stopping above a ring frequency of 1.3 GHz, 40 cycles without div2 edges to push the ring past it) the pump was on hold 93 cycles after the stop with the rail at most 0.997 V, and the loop locked again 14.6 µs after the stop. The case allows 160 cycles, one running window and one full lock window, and 20 µs.

The sampled model clamps the rail at the regulator's top, the supply less 70 mV (REG_DROPOUT_V in model/params.py), and vctrl at the supply. The figure comes from a DC sweep of vref up to 1.3 V on the model bench's regulator deck with band 7's load line (schematic, tt), which stopped the rail at 1.080, 1.128 and 1.183 V for supplies of 1.14, 1.2 and 1.26 V. That sweep was run once outside CI. On the RTL of 736fa1f the rail sat at that top, 1.130 V, until the lock test gave up after eight windows.

## Verification

The logic bench (benches/logic/run.py, bench logic of signoff/coreclock.toml, `make logic`) runs Verilator's lint with -Wall, a generic Yosys synthesis that counts latches, the Icarus reset test (benches/logic/reset_test.sv) and the cocotb cases on Icarus. The cases close the loop around the sampled model (model/sampled.py). The bench plays the prescaler and tick from the model's div2 edges, drives wide from the model's PFD pulse against lockdet_s on the falling edge of the reference, and feeds the sequencer's outputs back into the model every reference cycle. A case can add or remove div2 edges over a run of cycles and make div2 stop above a set ring frequency. Every case checks:

- the priority of clk_out in every cycle: the PLL clock never while locked is low, and with the reference present the gate open once bypass or locked has held for five cycles
- clk_out on every edge while the gate is open, which must never be more than 2% faster than 50 MHz·N
- bypass never switching while the gate is open, and band and P never changing while the PLL clock can reach clk_out
- after each calibration, the band against the reference search on the bench's own counts and against the ring table's nearest band, and the code against gain_code on the bench's own gain counts

| case | what it shows | result |
|---|---|---|
| startup_n12, startup_n16, startup_n20 | lock from reset release, band and code, lock held for 200 cycles | pass, lock at 15.34, 13.91, 13.81 µs |
| equal_count_slopes | a ring linear at 2.5 GHz/V in every band gives codes 46 and 76 at N = 12 and 20, in the ratio 12:20 | pass |
| cal_fail_slow_ring | ring at 0.5 of typical, N = 20: band 7 too slow at the high preset; cal_fail held through a loss of the reference, cleared by the rerun on its return and set again | pass |
| cal_fail_fast_ring | ring at 2.5 times typical, N = 12: band 0 too fast at the low preset | pass |
| slow_ring_ss_hot | ring table scaled to the ss_hot coverage (1538 against 1908 MHz), then slowed to 0.8, N = 20: band 7 kept, lock | pass |
| no_reference_at_reset | en from reset release, lor with no reference, lock and sticky lor once it arrives | pass |
| reference_loss_between_windows | loss while locked between two windows, holdover, rerun and lock on return | pass |
| write_div_while_locked | P from 10 to 6 while locked, relock at N = 12, P = 11 refused | pass |
| write_band_override_en_while_locked | band 7 forced while locked at N = 12 | pass, no fast edge |
| write_band_while_locked | override band written twice while locked | pass |
| restart | rerun from the band search and relock | pass |
| loss_of_lock_phase_step | a 3 ns reference step while locked sets lol, then relock | pass |
| loss_of_lock_count | lockdet held low, the model's pump at zero current and the ring 10% slower: lol from the count, search rerun after eight failed windows, relock with the pump back | pass |
| bypass_pd_lock, six orders | lock, bypass and power-down in every order, then both cleared | pass |
| phase_step_at_window_end | the step of loss_of_lock_phase_step placed 0 to 4 cycles after cnt_en falls, N = 16 | pass, relock in 142 to 146 cycles at each delay |
| reference_gaps | a 12-cycle gap in the first search window, then gaps of 1, 2, 4, 8, 16 and 24 cycles 30 cycles into the middle-preset gain window, N = 16 | pass, band 4, codes 49 (gap 1, unseen) and 51 against 51 |
| reference_bursts | the reference lost while locked, back for 3 and then 4 edges and lost again, N = 16 | pass, gate closed throughout |
| div_write_illegal | 0x0016, 0x0018, 0x0106, 0x8008, 0xFFF7, 5 and 11 written while locked at N = 20 | pass, each refused with lock kept |
| divider_stop | div2 stops above 1.3 GHz and misses 40 cycles of edges while locked at N = 20 | pass, stop bit, pump held after 93 cycles, lock again after 14.6 µs |
| gain_arithmetic | gain_calc alone against gain_code on 410 count tables, including flat, reversed and full-scale ones | pass |
| div_register_sweep | every 16-bit word written to div (benches/logic/div_register_test.sv, Icarus) | pass, P and refused right after each |

On the RTL of 736fa1f the five new cases and div_register_sweep failed, and with the every-cycle check of clk_out seven of the earlier cases failed too, each on one cycle of PLL clock after locked fell. The notes in doc/failures/ named sequencer-lock-window-end.md, sequencer-reference-gaps.md, sequencer-burst-gate.md, sequencer-divider-word.md and sequencer-divider-stop.md give each failure with its run.

Two runs of the whole bench took 29.4 and 31.6 s of CPU time for 28 cases and 39354 reference cycles, with 0 lint warnings, 0 latches and 0 unknown output bits after reset (`benches/logic/run.py` on one core, model, typical set).

In reference_loss_between_windows (N = 16), lor was set 51 cycles after the last reference edge. Until then the PFD holds dn on, so vctrl fell 93 mV and the output slowed by up to 64% before the gate closed. This is a slow clock, never a fast one, and the band search after the return starts again from the presets.

The logic fault (tests/faults/logic_farther_band.patch) makes the search keep the band farther from the target. With it applied, 11 of the 28 cases fail on the band check.

benches/logic/startup.py runs the same start-up for the model and loop benches on a parameter file and prints lock_time_us, band, icode, cal_fail, locked and lock_rail_v. Its --phase-ns delays div2 into the prescaler, which moves the count windows against the ring, and --run-params swaps the parameters when the pump is released (calibration at one supply and lock at the other).
