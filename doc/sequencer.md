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
| 1 | div | 3:0 P | P = 6 to 10; other values are refused and keep the old P |
| 2 | band | 2:0 band | writes the override band; reads the band on the ring |
| 3 | status | 0 locked, 1 lol, 2 lor, 3 cal_fail, 7:4 state, 14:8 icode | read; writing 1 to bit 1 or 2 clears that sticky bit |

P resets to 10 and every other bit to 0. The state field counts 0 start, 1 calibrate, 2 search, 3 end count, 4 gain, 5 calculate, 6 release, 7 acquire, 8 locked, 9 cal_fail, 10 no reference, 11 close, 12 power-down.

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

## Pump code

The code is icode = round(K·N/s), where s is the slope at the target count 32·N of the parabola through the three 64-cycle counts (counts per tap) and K is the parameter GAIN_K (425). The RTL does this in integers, and the model must predict the code with exactly the same steps:

- span = high − low, bend = high − 2·mid + low and x = span² + 8·bend·(32·N − mid)
- if x ≤ 0 (the parabola never reaches the target), x = span², the chord slope
- r = floor(sqrt(16·x)), which is 8·s to within one count
- icode = floor((8·K·N + floor(r/2)) / r), limited to 1 to 127, and 127 when r = 0

The two products share one shift-and-add multiplier, and the square root and the division are sequential too, one bit a cycle. The whole calculation takes at most 73 cycles. benches/logic/reference.py holds the same arithmetic in Python (gain_code), with tests in tests/test_logic_reference.py.

## Ends of the search

cal_fail is set only at the two ends of the search, and only after one extra 32-cycle count there.

- If every trial passed, band 7 is counted at the high preset after 20 cycles of settling, and cal_fail is set if that count is below 16·N. Otherwise band 7 is kept, because the target lies below the high preset.
- If every trial failed, band 0 is counted at the middle preset. If it fits, the nearer of bands 0 and 1 is kept. If not, band 0 is counted at the low preset and cal_fail is set if that count is above 16·N.

After cal_fail the sequencer stays with locked low, hold high, the gate closed and the middle preset on C1, until a write or restart reruns it.

## Lock and loss of lock

Once locked, the windows continue. Loss of lock is taken when a window counts 32·N ± 4 or further out, or at once when wide is seen. lockdet's threshold spreads from 0.6 to 1.5 ns, so every PFD pulse of 2 ns or more raises wide. On loss of lock, locked falls, the sticky lol bit is set and the lock test starts again with the same band and code.

If the lock test fails in eight windows in a row (about 11 µs), after release or after a loss of lock, the sequence reruns from the band search. Without this rule a band that can no longer reach the target would leave the loop unlocked for ever.

## Modes

Writes to div, band, band_override_en and pd, and a restart, go to shadow registers. The sequencer first clears locked and holds the pump. It applies the shadow values only after the PLL clock has been kept off clk_out for two full cycles, either by the closed gate or by bypass. A band or divider change therefore never reaches the spine. The sequence then reruns from the band search, or from the 48-cycle start after power-down. With band_override_en set, the search is skipped and the gain is measured in the written band. A band write while band_override_en is clear has no effect on the ring.

clk_out follows one priority. With bypass set it is the reference, in power-down too. Otherwise it is the PLL clock while locked, and otherwise it is low. Bypass is entered and left by closing the gate, waiting two cycles, switching the outbuf select, waiting two more and reopening the gate, so the select never moves while the gate is open. Power-down clears en, which turns off bias, vbg, regulator and ring, cuts lvlshift's supply with clk held low and holds div2's output high, and keeps the registers.

## Loss of reference

The detector in rtl/ref_monitor.sv is clocked by tick. The reference side toggles a heartbeat that the tick side acknowledges, which works for any ratio of the two clocks. After 16 tick edges without a heartbeat, lor is set. lor acts directly, without the reference clock, on three outputs: it raises hold, so vctrl and the output frequency hold, and it clears locked and the gate, so clk_out stays low unless bypass is set.

Note that lor stays set until the reference side has acknowledged it. When the reference returns, the sequencer first sees the acknowledgement request, clears its own locked, sets the sticky lor bit and then acknowledges. Only after that does lor fall, so locked cannot pulse high and the sticky bit is set before it can be read. The sequence then reruns from the band search, without the 48-cycle wait, because the ring has kept running. The same path covers a reference that is missing at reset.

## Verification

The logic bench (benches/logic/run.py, bench logic of signoff/coreclock.toml, `make logic`) runs Verilator's lint with -Wall, a generic Yosys synthesis that counts latches, the Icarus reset test (benches/logic/reset_test.sv) and the cocotb cases on Icarus. The cases close the loop around the sampled model (model/sampled.py). The bench plays the prescaler and tick from the model's div2 edges, drives wide from the model's PFD pulse against lockdet_s on the falling edge of the reference, and feeds the sequencer's outputs back into the model every reference cycle. Every case checks:

- clk_out on every edge while the gate is open, which must never be more than 2% faster than 50 MHz·N
- bypass never switching while the gate is open, and band and P never changing while the PLL clock can reach clk_out
- the gate never open without locked or bypass
- after each calibration, the band against the reference search on the bench's own counts and against the ring table's nearest band, and the code against gain_code on the bench's own gain counts

| case | what it shows | result |
|---|---|---|
| startup_n12, startup_n16, startup_n20 | lock from reset release, band and code, lock held for 200 cycles | pass, lock at 13.91, 15.34, 13.81 µs |
| equal_count_slopes | a ring linear at 2.5 GHz/V in every band gives codes 46 and 76 at N = 12 and 20, in the ratio 12:20 | pass |
| cal_fail_slow_ring | ring at 0.5 of typical, N = 20: band 7 too slow at the high preset | pass |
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
| gain_arithmetic | gain_calc alone against gain_code on 410 count tables, including flat, reversed and full-scale ones | pass |

One run of the whole bench took 46 s of CPU time, with 0 lint warnings, 0 latches and 0 unknown output bits after reset (`make logic`, model, typical set).

In reference_loss_between_windows (N = 16), lor was set 49 cycles after the last reference edge. Until then the PFD holds dn on, so vctrl fell 103 mV and the output slowed by up to 76% before the gate closed. This is a slow clock, never a fast one, and the band search after the return starts again from the presets.

The logic fault (tests/faults/logic_farther_band.patch) makes the search keep the band farther from the target. With it applied, 9 of the 22 cases fail on the band check.

benches/logic/startup.py runs the same start-up for the model and loop benches on a parameter file and prints lock_time_us, band, icode, cal_fail, locked and lock_rail_v. Its --phase-ns delays div2 into the prescaler, which moves the count windows against the ring, and --run-params swaps the parameters when the pump is released (calibration at one supply and lock at the other).
