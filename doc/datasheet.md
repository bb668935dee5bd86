# abeam-coreclock datasheet

abeam-coreclock is a supply-regulated ring PLL on IHP SG13G2 that clocks the cores of a many-core accelerator. It multiplies a 50 MHz reference by N = 12, 14, 16, 18 or 20 and gives 600 MHz to 1.0 GHz in 100 MHz steps on a 100 fF clock spine. The ring oscillator runs from its own rail, which a PMOS-pass regulator copies from the loop-filter voltage, so the digital neighbours on VDD reach the ring only through the regulator. A sequencer clocked by the reference brings the loop up from reset, picks one of eight capacitor bands, measures the ring's gain in that band and sets the pump current, so the loop bandwidth stays near 2.4 MHz for every N, band and corner. It then declares lock and watches for loss of lock and loss of reference.

The IP is delivered as ngspice netlists on sg13_lv devices, rppd and cap_cmim (circuits/, with the top level in circuits/pll.sp), the drawn ring, lvlshift and div2 (layout/), the sequencer in SystemVerilog (rtl/) and a sampled loop model in Python (model/).

Every figure below names the run that made it and whether it comes from the model, the schematic or an extracted layout. ring, lvlshift and div2 are simulated from the merged extraction of their layouts in every configuration, so "extracted" means those three cells with the other blocks as schematics. The tables between the generated markers are written by the scripts they name and must be regenerated, not edited (see Regenerating below).

## Block diagram

![block diagram](plots/block_diagram.png)

| block | function |
|---|---|
| refbuf | squares the reference and drives the pfd, lockdet, outbuf's reference input and the sequencer clock (refclk) |
| pfd, lockdet | tristate phase detector with a reset delay, and a flag for PFD pulses wider than about 1 ns |
| cpump, bias | current-steering pump with a 7-bit code (0.25 µA a step) and a servo that matches up to dn, biased from vbg |
| lpf, presets | R = 4.5 kΩ, C1 = 180 pF, C2 = 5.8 pF; presets hold C1 at 0.75, 0.82 or 0.89 V during calibration |
| regulator | OTA and PMOS pass device, copies vctrl onto the ring's rail |
| ring, lvlshift | three-stage ring with a 3-bit band bank, and a shifter back to full VDD swing |
| div2, divchain, prescaler | TSPC divide-by-2, a chain of 2/3 cells for P = 6 to 10 (N = 2P), and the 4-bit count and tick for the sequencer |
| outbuf | glitch-free gated buffer into the spine, with the reference as bypass |
| sequencer | start-up, calibration, lock and loss detection, register block (rtl/sequencer.sv) |

## Pins

The IP is the analog top level pll and the sequencer, which the chip integrates side by side. These are its pins towards the chip. Digital pins are full-swing VDD and every register access is synchronous to refclk.

| pin | direction | level or range | function |
|---|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V | one supply for every block; the ring runs from its own regulated rail |
| ref_in | in | 0 to VDD, 50 MHz | reference |
| clk_out | out | VDD, 100 fF, edges below 80 ps | output clock; the reference while bypass is set, the PLL clock while locked, otherwise low |
| rst_n | in | VDD | asynchronous reset, released in the sequencer two refclk edges after the pin |
| reg_write | in | VDD | writes reg_wdata to reg_addr at the next rising refclk edge |
| reg_addr[1:0] | in | VDD | register address |
| reg_wdata[15:0] | in | VDD | write data |
| reg_rdata[15:0] | out | VDD | read data, combinational from reg_addr |
| locked | out | VDD | lock, low whenever lor is high |
| lor | out | VDD | loss of reference, set without the reference clock |

The two halves are joined by these nets, named as in circuits/pll.sp and rtl/sequencer.sv. doc/ports.md gives every cell's ports.

| net | from | to | function |
|---|---|---|---|
| refclk | pll | sequencer clk | buffered reference, the sequencer clock |
| en | sequencer | pll | bias, vbg, regulator, lvlshift and div2 on; low is power-down |
| psel0, psel1, pen | sequencer | pll | preset select (00 low, 01 middle, 10 high) and enable |
| hold | sequencer | pll | pump tristated |
| ic0 to ic6 | sequencer | pll | pump code |
| band0 to band2 | sequencer | pll | ring band, 7 the fastest |
| p0 to p3 | sequencer | pll | divider, N = 2P |
| cnt_en, cnt_clr | sequencer | pll | prescaler enable and clear |
| q0 to q3, tick | pll | sequencer | prescaler count and its free-running divide-by-16 |
| wide | pll | sequencer | lockdet flag, moved on the falling edge of refclk |
| gate, bypass | sequencer | pll | outbuf gate and reference select |

## Operating conditions

| parameter | range |
|---|---|
| supply VDD | 1.14 to 1.26 V |
| junction temperature | −40 to 125 °C |
| reference | 50 MHz, 0 to VDD |
| divide ratio N | 12, 14, 16, 18, 20 (P = 6 to 10) |
| output | 600, 700, 800, 900 or 1000 MHz into 100 fF |

The sign-off corners are tt (1.2 V, 27 °C), ss_hot (ss, 1.14 V, 125 °C, worst-case passives) and ff_cold (ff, 1.26 V, −40 °C, best-case passives).

## Electrical characteristics

The figures come from `.ci/run` on a clean clone of commit 1bbc7f9 (run CI of 1bbc7f9 below), whose circuits and RTL are those of this revision. The sign-off holds each row to the specification's limit in its limit column, and the bench and netlists behind it are named in its row. The model rows run the sampled loop model with parameters that its bench measures from the blocks at the same corner, and the lock time drives the sequencer RTL through cocotb against that model. That RTL is the repaired sequencer of doc/sequencer.md, and its longest lock time, 15.335 µs, is the same as the sequencer of 736fa1f gave in CI 8dcdacb.

<!-- characteristics: begin -->
*Generated by tools/datasheet_table.py from coreclock/report.json of the sign-off run CI of 1bbc7f9 on a clean clone (report.json sha256 05d4d084d6f8). Do not edit by hand.*

| characteristic | tt | ss_hot | ff_cold | limit | bench | source |
|---|---|---|---|---|---|---|
| Slowest band at the lowest rail, VDD 1.14 V (MHz) | 183.6 | 146.6 | 266.1 | at most 600 | ring | ring, lvlshift, div2 extracted, other blocks schematic |
| Fastest band at the highest rail, VDD 1.14 V (MHz) | 1684 | 1349 | 2140 | at least 1000 | ring | ring, lvlshift, div2 extracted, other blocks schematic |
| Smallest overlap of adjacent bands (%) | 85.2 | 81.4 | 86.8 | at least 10 | ring | ring, lvlshift, div2 extracted, other blocks schematic |
| Closed-loop bandwidth over N = 12 to 20 (MHz) | 2.29 to 2.38 | 2.30 to 2.42 | 2.34 to 2.41 | 2 to 3 | model | model, blocks measured with ring, lvlshift, div2 extracted |
| Closed-loop peaking, highest over N (dB) | 0.89 | 0.79 | 1.00 | at most 1.5 | model | model, blocks measured with ring, lvlshift, div2 extracted |
| Reset release to locked, longest over N (µs) | 15.34 | 15.34 | 14.81 | at most 20 | model | model, blocks measured with ring, lvlshift, div2 extracted |
| Integrated jitter at 1.0 GHz, 10 kHz to 25 MHz, estimate (ps rms) | 5.81 | 7.34 | 4.63 | at most 15 | model | model, blocks measured with ring, lvlshift, div2 extracted |
| Static phase error, worst over the lock range (ps) | 4.27 | 5.68 | 0.95 | at most 50 | pump | schematic |
| Static phase error with device mismatch, worst of 20 samples (ps) | 46.3 | not run | not run | at most 50 | pump | schematic |
| Reference spur (dBc) | −69.5 | −66.8 | −71.8 | at most −35 | spur | ring, lvlshift, div2 extracted, other blocks schematic |
| Output phase deviation, 10 mV at 40 MHz on VDD (ps p-p) | 6.82 | 6.33 | 7.19 | at most 12 | ripple | ring, lvlshift, div2 extracted, other blocks schematic |
| Supply power in lock at 1.0 GHz (mW) | 7.75 | 5.57 | 10.35 | at most 14 at tt | loop | ring, lvlshift, div2 extracted, other blocks schematic |
| Closed loop locked and holding, 1 for yes | 1 | 1 | 1 | at least 1 | loop | ring, lvlshift, div2 extracted, other blocks schematic |
| Phase-step response, model against transistors (% of the step) | 4.2 | 3.6 | 5.5 | at most 20 | loop | ring, lvlshift, div2 extracted, other blocks schematic |

Not run at ss_hot and ff_cold: static phase error with device mismatch, worst of 20 samples, because the mismatch run is made at tt.
<!-- characteristics: end -->

The loop bench makes two runs at each corner: a settling run with a stand-in for the oscillator and dividers fitted to their benches, and a run of every block as transistors started in lock, which gives the step response and the power. The whole transistor loop from the preset last locked at tt in 2477 CPU seconds on an earlier revision (README).

### After a supply move and at the slow and cold crossing

Calibration at one end of the supply range and lock at the other (both ways) are held at the process and temperature ends. The prescaler and the pump at the slow and cold crossing are kept as rows too.

<!-- cases: begin -->
*Generated by tools/datasheet_table.py from cases/report.json of the sign-off run CI of 1bbc7f9 on a clean clone (report.json sha256 9d43904d51d5). Do not edit by hand.*

| figure | values | limit | bench | source |
|---|---|---|---|---|
| Prescaler, two windows with tick running, 1 for pass | 1 at tt, 1 at ss_hot, 1 at ff_cold | at least 1 | prescaler | schematic |
| Static phase error at the slow and cold crossing, vctrl 0.75 and 0.89 V, ideal 4 µA bias (ps) | 11.63 at ss_cold | at most 50 | pump | schematic |
| Static phase error at the slow and cold crossing, highest lock vctrl that calibration sets, bias cell's current (ps) | 9.78 at ss_cold | at most 50 | lock_point | ring, lvlshift, div2 extracted, other blocks schematic |
| Supply ripple at the slow and cold crossing, at that lock point (ps p-p) | 9.75 at ss_cold | at most 12 | lock_point | ring, lvlshift, div2 extracted, other blocks schematic |
| Lowest bandwidth after the supply move (MHz) | 2.29 at ss_hot, 2.29 at ff_cold | at least 2 | supply | model, blocks measured with ring, lvlshift, div2 extracted |
| Highest bandwidth after the supply move (MHz) | 2.49 at ss_hot, 2.38 at ff_cold | at most 3 | supply | model, blocks measured with ring, lvlshift, div2 extracted |
| Peaking after the supply move (dB) | 0.80 at ss_hot, 1.02 at ff_cold | at most 1.5 | supply | model, blocks measured with ring, lvlshift, div2 extracted |
| Lock time with the supply moved at release (µs) | 15.34 at ss_hot, 15.34 at ff_cold | at most 20 | supply | model, blocks measured with ring, lvlshift, div2 extracted |
| Highest vctrl in lock after the supply move (V) | 0.813 at ss_hot, 0.865 at ff_cold | at most 0.9 | supply | model, blocks measured with ring, lvlshift, div2 extracted |
| Pump current change at 0.90 V against 0.82 V, VDD 1.14 V (%) | 0.80 at ss_hot, 0.23 at ff_cold | at most 3 | supply | ring, lvlshift, div2 extracted, other blocks schematic |
| Regulator copy error at VDD 1.14 V (mV) | 8.7 at ss_hot, 3.8 at ff_cold | at most 20 | supply | ring, lvlshift, div2 extracted, other blocks schematic |
<!-- cases: end -->

### Drawn cells

<!-- drawn: begin -->
*Generated by tools/datasheet_table.py from oscillator/report.json of the sign-off run CI of 1bbc7f9 on a clean clone (report.json sha256 a54c52dafcb9). Do not edit by hand.*

| cell | DRC | LVS | extracted wiring capacitance (fF) |
|---|---|---|---|
| div2 | pass, no violation | pass, 14 devices and 6 ports match | 9.3 |
| lvlshift | pass, no violation | pass, 40 devices and 8 ports match | 3086.4 |
| ring | pass, no violation | pass, 84 devices and 9 ports match | 657.2 |

| oscillator bench on the extraction | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| fastest band at the highest rail, VDD 1.14 V (MHz) | 1683 | 1349 | 2140 | at least 1000 |
<!-- drawn: end -->

## Jitter

Random jitter and phase noise are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so each source's noise is simulated at frozen bias points, carried to the output through the loop's transfer from its injection point and added in power (doc/noise.md). Every lock row of the model bench is taken with the code that the sequencer sets for it and its ring gain carried to 1.0 GHz, and the table gives the worst row at each corner. The reference source is not included. The table gives each source's share of the integrated jitter at 1.0 GHz from 10 kHz to 25 MHz, in ps rms.

<!-- jitter: begin -->
*Generated by tools/datasheet_table.py from the model bench's printed figures in coreclock/spec/model of the sign-off run CI of 1bbc7f9 on a clean clone (report.json sha256 05d4d084d6f8). Do not edit by hand.*

| source | tt | ss_hot | ff_cold |
|---|---|---|---|
| refbuf | 0.04 | 0.07 | 0.02 |
| pfd | 0.10 | 0.18 | 0.06 |
| div2 | 0.07 | 0.13 | 0.05 |
| divchain | 0.06 | 0.11 | 0.04 |
| cpump and bias | 0.96 | 1.27 | 0.75 |
| loop-filter R | 4.56 | 5.62 | 3.69 |
| regulator | 2.69 | 3.65 | 2.02 |
| ring | 2.19 | 2.71 | 1.76 |
| lvlshift | 0.10 | 0.26 | 0.10 |
| outbuf | 0.02 | 0.03 | 0.01 |
| **total, root sum of squares** | **5.81** | **7.34** | **4.63** |
| phase noise at 1 MHz offset (dBc/Hz) | −96.0 | −94.1 | −97.9 |
| worst lock row: N, band and pump code | 16, 5, 50 | 16, 7, 54 | 16, 3, 49 |
| ring gain used (GHz/V at 1.0 GHz) | 3.27 | 3.21 | 3.25 |

Source: model, blocks measured with ring, lvlshift, div2 extracted.
<!-- jitter: end -->

The loop-filter resistor and the regulator set most of the total at every corner. In run CI of 1bbc7f9 the resistor term exceeds the architecture's allowance of 4.5 ps at tt and ss_hot, and the regulator its 3.0 ps and the pump its 1.0 ps at ss_hot, while the total stays below the stretch limit of 11 ps.

![phase noise at ss_hot](plots/phase_noise_ss_hot.png)

The plot shows the spectra by source at ss_hot, the worst corner. It was drawn from a model bench run on the budget of this revision with the extracted oscillator (doc/noise.md, Results), which gives the 7.26 ps above. The other corners are in doc/plots/phase_noise_tt.png and doc/plots/phase_noise_ff_cold.png.

## Start-up

After reset release the sequencer enables bias, vbg, the regulator and the ring at once and holds C1 at the middle preset. It waits 48 reference cycles, searches the band at the middle preset, counts div2 edges at the low, middle and high presets, computes the pump code and releases the loop from the middle preset. Lock is declared when one 64-cycle window counts 32·N ± 1 with no wide PFD pulse. doc/sequencer.md gives every rule of the sequence.

![start-up timing](plots/startup_timing.png)

<!-- startup: begin -->
*Generated by tools/startup_diagram.py from the model bench's start-up runs at tt of run CI of 1bbc7f9 on a clean clone (sampled model, sequencer RTL). Do not edit by hand.*

| step | N = 12, from (µs) | N = 12, length (µs) | N = 20, from (µs) | N = 20, length (µs) |
|---|---|---|---|---|
| bias and regulator | 0.00 | 1.14 | 0.00 | 1.03 |
| band search | 1.14 | 2.70 | 1.03 | 2.70 |
| gain | 3.83 | 5.34 | 3.73 | 5.34 |
| code calculation | 9.18 | 1.48 | 9.07 | 1.48 |
| release | 10.65 | 0.42 | 10.55 | 0.42 |
| lock test | 11.07 | 2.84 | 10.97 | 2.84 |
| locked | 13.91 |  | 13.81 |  |
<!-- startup: end -->

At N = 12 the divider is written three cycles after reset release, which restarts the 48-cycle wait, so the first step is longer than at N = 20 (the reset value). The lock test takes two windows in these runs. When it needs a third, lock comes 1.42 µs later, which gives the longest lock time of the characteristics table (N = 16 and 18 at tt).

The two runs are the model bench's own start-up runs at tt in run CI of 1bbc7f9, on the repaired sequencer of doc/sequencer.md, with the measured start of bias and presets. Earlier runs of benches/logic/startup.py with the parameters of CI of d1440d2 on the repaired RTL and on the RTL of 736fa1f started every step on the same cycle and locked at the same time. Only the gate opened earlier, on the edge on which locked rises instead of one cycle later. The lowest lane is that gate, which lets the PLL clock through to clk_out.

## Register map

Four 16-bit registers. Bits not listed read 0 and ignore writes.

| address | register | bits | name | access | reset | function |
|---|---|---|---|---|---|---|
| 0 | ctrl | 0 | pd | read, write | 0 | power-down |
| 0 | ctrl | 1 | bypass | read, write | 0 | clk_out carries the reference |
| 0 | ctrl | 2 | band_override_en | read, write | 0 | skip the band search and use the band register |
| 0 | ctrl | 3 | restart | write, reads 0 | 0 | rerun the sequence from the band search |
| 1 | div | 3:0 | P | read, write | 10 | N = 2P |
| 1 | div | 4 | refused | read | 0 | the last write to div was refused |
| 2 | band | 2:0 | band | write the override, read the ring's band | 0 | band used while band_override_en is set |
| 3 | status | 0 | locked | read | 0 | as the locked pin |
| 3 | status | 1 | lol | read, write 1 to clear | 0 | sticky loss of lock |
| 3 | status | 2 | lor | read, write 1 to clear | 0 | sticky loss of reference, or a count window repeated after a reference gap |
| 3 | status | 3 | cal_fail | read | 0 | no band reaches the target at the end of the search |
| 3 | status | 7:4 | state | read | 0 | sequencer state, below |
| 3 | status | 14:8 | icode | read | 64 | pump code in use |
| 3 | status | 15 | stop | read, write 1 to clear | 0 | sticky stopped divider, a lock-test window that counted under 16·N |

A write to div is taken only if the whole word is 6 to 10. Any other word (0x0016 or 0x8008, for example) keeps the old P and sets refused, and the next accepted write clears it. After reset, div reads 0x000A and status reads 0x4000. A sticky bit set in the same cycle as a write that clears it stays set. cal_fail is cleared only when the band search runs again.

| state | name | state | name |
|---|---|---|---|
| 0 | start | 7 | acquire |
| 1 | calibrate | 8 | locked |
| 2 | search | 9 | cal_fail |
| 3 | end count | 10 | no reference |
| 4 | gain | 11 | close |
| 5 | calculate | 12 | power-down |
| 6 | release | | |

## Mode changes

clk_out follows one priority: with bypass set it is the reference, in power-down too; otherwise it is the PLL clock while locked; otherwise it is low. The gate closes on the same reference edge on which locked falls, so no cycle of PLL clock follows the fall of locked. Writes to div, band, band_override_en and pd, and a restart, wait in shadow registers. The sequencer first clears locked and holds the pump, and applies them only after the PLL clock has been off clk_out for two full reference cycles. A band or divider change therefore never reaches the spine, and the glitch-free gate in outbuf never cuts a pulse short.

The table counts edges of the reference from the edge that takes the write, or from the first edge that is missing or moved. Its figures come from one run of benches/logic/mode_changes.py on the RTL of 06ef05e with the model's typical set (`benches/logic/mode_changes.py --out build/scratch/modes`, sampled model, sequencer RTL in Icarus, the harness's every-cycle check of clk_out's priority on and passing). That run locks at N = 20, sets and clears bypass, writes a refused div word and then P = 8, and makes the other writes at N = 16, after which it takes the reference away and back and steps its phase. The stopped divider and cal_fail are separate runs at N = 20. The times to lock grow with the corner's lock time, which is at most 15.34 µs from reset release in the characteristics table.

| change | clk_out | for how long | then |
|---|---|---|---|
| div written with 6 to 10, other than the P in use (N) | low from the next edge | the band search, gain and lock test at the new N, 12.88 µs from N = 20 to 16 | PLL clock at the new N, locked set |
| div written with any other word | unchanged, the loop stays locked | | refused set, P kept (div reads 0x001A at P = 10) |
| band_override_en set, or the band written while it is set | low from the next edge | gain and lock test in the written band, 14.44 µs for band 6 at N = 16, where the search picks band 4 | PLL clock in the written band |
| band_override_en cleared | low from the next edge | as a div write, 12.88 µs | PLL clock in the band the search picks |
| band written with band_override_en clear | unchanged | | the write only waits in the band register |
| bypass set | low from the next edge for 7 cycles (140 ns); the select moves on the fourth edge with the gate closed | | the reference from the eighth edge; the loop stays locked behind it |
| bypass cleared | low from the next edge for 7 cycles | | the PLL clock from the eighth edge if locked, otherwise low until lock |
| pd set | low from the next edge (the reference if bypass is set) | while pd stays set | en falls on the fourth edge and turns off bias, vbg, regulator, ring, lvlshift and div2; registers kept |
| pd cleared | low | the whole start-up with the 48-cycle wait, 13.82 µs at N = 16 | PLL clock, locked set |
| restart | low from the second edge | as a div write, 14.32 µs at N = 16 | PLL clock |
| reference lost | keeps running but slows from the first missing edge, never faster (from 800 to 522 MHz at N = 16), until lor is set after 16 tick edges without a reference edge, 40 cycles in this run and 51 in the logic case reference_loss_between_windows; then low | while the reference is missing | pump on hold, so vctrl and the ring hold; sticky lor set |
| reference returns | low | the band search, gain and lock test without the 48-cycle wait, 14.60 µs at N = 16 | PLL clock, locked set |
| loss of lock (count off by 4 or more, or a PFD pulse of 2 ns or more) | low from the second edge after a 3 ns step of the reference | the lock test with the same band and code, 2.24 µs after the step; after eight failed windows (about 11 µs) the sequence reruns from the band search | PLL clock; sticky lol set |
| cal_fail (no band reaches the target) | low (the reference if bypass is set) | until a write that changes P, pd or band_override_en, or the band while band_override_en is set, a restart, or the return of a lost reference | pump on hold, middle preset on C1 |
| cal_fail, then the reference is lost and returns | low | cal_fail stays set while the reference is missing; the band search reruns on the return and clears it on the eleventh edge, and it is set again 4.08 µs after the return if no band reaches | as after cal_fail, or lock |
| a divider that stops (div2 or lvlshift above its top speed) | the ring through lvlshift for three reference cycles, no longer followed by the loop (up to 1145 MHz at N = 20), until the first wide PFD pulse clears locked on the third edge; then low | the pump is on hold 93 cycles after the stop, with the rail at most 0.997 V, and the loop locks again 14.6 µs after the stop | PLL clock, lock regained; sticky stop set, lol set |

The cal_fail rows come from a run with the ring at half its typical speed at N = 20, in which cal_fail was set 4.90 µs after reset release and lor 32 cycles after the reference went. The logic case cal_fail_slow_ring checks the same sequence. In the stopped-divider run, as in the logic case divider_stop, div2 stops above a ring frequency of 1.3 GHz and 40 cycles of its edges are removed while locked, which pushes the ring past that frequency. The pump hold, rail and relock figures of that row are the case's own (`benches/logic/run.py --out build/scratch/logic` on the RTL of 06ef05e, model, all 28 cases passing), and the mode-change run gave the same within one cycle. While div2 gives no edges, the harness cannot check the frequency on clk_out, so the 1145 MHz is the model's ring frequency in the three cycles before the gate closed. If lvlshift is what stopped, clk_out has no edges in those cycles. A stopped divider also stops tick, so lor cannot be set while it is stopped.

## Power-down

With pd set, en falls and turns off bias, vbg, the regulator and the ring. lvlshift cuts its own supply and holds its output low, and div2 holds its output high. The registers keep their values. The current is dominated by divchain, whose TSPC nodes float with the clock stopped, and by the gate leakage of outbuf's decap (doc/failures/powerdown-clock-chain.md).

| current in power-down | tt | ss_hot | ff_cold |
|---|---|---|---|
| whole IP (µA) | 81.6 | 22.2 | 158.9 |
| divchain (µA) | 70.9 | 16.8 | 130.5 |
| outbuf (µA) | 10.4 | 3.9 | 28.1 |

Run: `signoff sim signoff/coreclock.toml powerdown --corner CORNER` on the circuits of 8dcdacb, with ring, lvlshift and div2 extracted and the other blocks schematic. The clock nets into div2 and divchain swing by less than 0.1 mV, so nothing toggles. The sequencer's own leakage is not included, and the crossings reach 217.6 µA (see Corner crossings).

## Area

The drawn cells have the area of their layouts from the sign-off's layout checks. The sequencer's area is the cell area in the stock OpenROAD flow's report of the same run, on a die of 410 by 410 µm (doc/flow.md). The other blocks are estimates from their device and MIM areas in circuits/, because they are not drawn.

<!-- area: begin -->
*Generated by tools/area.py from oscillator/report.json of the sign-off run CI of 1bbc7f9 on a clean clone, the flow report 6_report.json and the netlists in circuits/. Do not edit by hand.*

| block | area (µm²) | from | gate and resistor area (µm²) | MIM area (µm²) | devices |
|---|---|---|---|---|---|
| refbuf | 18 | **estimate** | 2 | 0 | 4 |
| pfd | 273 | **estimate** | 12 | 0 | 64 |
| lockdet | 283 | **estimate** | 13 | 0 | 66 |
| bias | 1335 | **estimate** | 693 | 0 | 74 |
| cpump | 2413 | **estimate** | 366 | 844 | 78 |
| lpf | 145960 | **estimate** | 17 | 123820 | 27 |
| presets | 2184 | **estimate** | 781 | 400 | 84 |
| regulator | 82523 | **estimate** | 54837 | 0 | 67 |
| ring | 17368 | layout, sign-off | 563 | 4732 | 84 |
| lvlshift | 30130 | layout, sign-off | 20093 | 26 | 40 |
| div2 | 57 | layout, sign-off | 2 | 0 | 14 |
| divchain | 419 | **estimate** | 13 | 0 | 100 |
| prescaler | 739 | **estimate** | 18 | 0 | 178 |
| outbuf | 37768 | **estimate** | 25082 | 0 | 36 |
| sequencer | 79414 | flow (finish__design__instance__area) | | | |
| **total** | **400886** | 273916 µm² of it estimated | | | |

An estimate is 1.5 times the gate and resistor area (W·L), plus 4 µm² for each device, plus every MIM plate grown by 3 µm on each side. Applied to the drawn cells, the same rule gives ring 0.60, lvlshift 1.01, div2 1.03 of their drawn area. The factors were set on these cells, so this is no independent check. The layout of ring is 1.7 times its estimate, so a block can need that much more than its estimate. The estimates leave out wiring between blocks.
<!-- area: end -->

The filter capacitor C1 is the largest single part, about 0.14 mm² with its margins. The estimate places every MIM plate beside the devices, not over them.

## Sequencer implementation

These rows come from the reports of the kit's stock OpenROAD flow on the sequencer, which times the slow and fast corners with a 5% derate.

The rows below come from the flow bench in run CI of 1bbc7f9, on the repaired RTL. doc/flow.md gives the settings, clocks and crossings.

<!-- flow: begin -->
*Generated by tools/datasheet_table.py from coreclock/report.json of the sign-off run CI of 1bbc7f9 on a clean clone (report.json sha256 05d4d084d6f8). Do not edit by hand.*

| figure | value | limit |
|---|---|---|
| Setup slack, slow corner (ns) | 0.499 | at least 0 |
| Setup slack, fast corner (ns) | 1.403 | at least 0 |
| Hold slack, slow corner (ns) | 0.332 | at least 0 |
| Hold slack, fast corner (ns) | 0.104 | at least 0 |
| On-chip variation derate (%) | 5.0 | at least 5 |
| Detailed-route violations | 0 | at most 0 |
<!-- flow: end -->

## Corner crossings

The specification's ranges also allow the opposite pairings of process and temperature. Each block's shortest bench was run once at five crossings outside CI, on the schematic (doc/crossings.md). These are figures of single runs, not sign-off rows.

| crossing | process, VDD, temperature | result |
|---|---|---|
| ss_cold | ss, 1.14 V, −40 °C | ring covers 102 to 1677 MHz, but the relative gain at the lowest lock point is 4.51 /V against the 3.8 /V of the budgets; presets taps at 0.696, 0.762 and 0.827 V; calibration locks at 0.742 to 0.791 V, and at the highest lock point the static phase error is 9.78 ps and the supply ripple 9.75 ps p-p; drawn oscillator divides to 1472.8 MHz; the power-down run stops in the solver with every node static |
| ff_hot_low | ff, 1.14 V, 125 °C | divchain fails to divide; presets taps at 0.747 to 0.888 V, lock at 0.784 to 0.854 V; power-down 150.2 µA |
| ff_hot_high | ff, 1.26 V, 125 °C | divchain fails to divide; presets taps at 0.755 to 0.895 V, lock at 0.797 to 0.861 V; power-down 217.6 µA |
| ss_hot_bcs | ss, 1.14 V, 125 °C, best-case passives | presets taps within 1.7%, lock at 0.781 to 0.836 V; divchain, pump, ring and outbuf pass; power-down 22.4 µA |
| ff_cold_wcs | ff, 1.26 V, −40 °C, worst-case passives | presets taps within 1.0%, lock at 0.804 to 0.841 V; divchain, pump, ring and outbuf pass; power-down 159.0 µA |

vbg is a PMOS less an NMOS threshold, so it spans only 0.567 to 0.606 V over the crossings, and calibration locks the loop at 0.74 to 0.86 V at every one of them, inside the control range, with the pump and the regulator in their headroom (lock_point bench, ring, lvlshift and div2 extracted). The presets still leave their ±2% window by 7.1% at ss_cold. The outbuf edges (at most 40.3 ps), the lockdet threshold (0.948 to 1.063 ns) and the prescaler pass at every crossing run. These misses are open and listed in signoff/pending.

## Regenerating

`make datasheet` rewrites every generated table and both generated plots from one sign-off run. It needs DATASHEET_RUN, the name printed with the tables, and takes the run's folder from DATASHEET_SIGNOFF (build/signoff by default) and the flow's metrics from FLOW_REPORT once the flow has run. The scripts fail on a missing report, figure or step instead of writing a blank.

| output | script | reads |
|---|---|---|
| characteristics, cases, drawn cells, jitter, flow tables | tools/datasheet_table.py | report.json and spec/values.csv of coreclock, cases and oscillator; the netlist headers (cells.spice) of each bench; the model and loop benches' printed figures |
| start-up diagram and step table | tools/startup_diagram.py | startup.json of benches/logic/startup.py at N = 12 and 20 |
| area table | tools/area.py | the oscillator report, the flow's metrics and circuits/*.sp |
| block diagram | tools/block_diagram.py | nothing; the drawing is in the script |

The mode-change table is written by hand from the figures that benches/logic/mode_changes.py prints, and that run must be repeated after any change to the sequencer.
