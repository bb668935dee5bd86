# CI cost

A clean-clone `.ci/run` of 8dcdacb took 1907 s and 10690 CPU seconds on eight cores. The sign-off runs its benches side by side, so most of the CPU time lies in a few transistor benches at three corners. The table gives each part's CPU seconds from that run: the benches' own CPU figures where they print one (cpu_time_s, model_cpu_s, step_cpu_s), otherwise the time from a run folder's creation to its last file, which is close to CPU time because every simulator runs on one thread.

| part | tt | ss_hot | ff_cold | other | total |
|---|---|---|---|---|---|
| make test (pytest alone, measured here) | | | | 80 | 80 |
| loop bench, of which | 1338 | 1439 | 1447 | | 4224 |
| · block measurements | 120 | 122 | 128 | | 370 |
| · ring fit | 12 | 11 | 14 | | 37 |
| · settling run | 163 | 326 | 259 | | 748 |
| · transistor step run | 978 | 905 | 983 | | 2866 |
| pump bench, 3 corners and 20 samples at tt | 48 | 44 | 59 | 1324 | 1475 |
| ripple bench | 373 | 309 | 322 | | 1004 |
| model bench | 322 | 322 | 328 | | 972 |
| ring bench (at 1.14 V) | 263 | 254 | 266 | | 783 |
| spur bench | 138 | 142 | 141 | | 421 |
| logic bench | 28 | | | | 28 |
| fault lpf_resistor_open (model bench) | 312 | 319 | 314 | | 945 |
| fault logic_farther_band | 28 | | | | 28 |
| cases.toml: supply case | | 276 | 272 | | 549 |
| cases.toml: prescaler windows | 68 | 66 | 61 | | 195 |
| cases.toml: pump at ss_cold | | | | 53 | 53 |
| oscillator.toml: DRC, LVS, extraction, bench, fault | 32 | 31 | 37 | 14 | 114 |

The folder times add up to about 10850 s against the 10690 s that the shell counted, because benches that share the machine run slower than their CPU time. The Python environment, `make extracted` and the package install together took less than 30 s of wall time and were not measured apart.

## What changed

- The loop bench's transistor run applies the phase step at the start of the ten count cycles (doc/failures/loop-step-cost.md). The run is 750 ns in place of 950 ns. Run side by side on this machine, the tt deck took 728 CPU s against 901 s for the deck of 8dcdacb, and each corner's run has 21% fewer time points.
- A block run that two benches made with the same deck and subcircuits was simulated once (coreclock/spice_cache.py, enabled in `.ci/run` by SPICE_CACHE). The cache has since been taken out, because benches share no results and nothing writes a cache (Without the run cache, below); the figures of this part are those of the runs with it. The key holds the deck, every project file it includes with its comments left out, and only those subcircuits that the deck instantiates, directly or through others. Kit files, ngspice and the OSDI models count by path, size and time. A run that fails is not kept, and a lock on each entry keeps two benches from computing the same run at once. This covers the model block measurements that the loop bench repeats at every corner, those of the supply case at the corner's own supply, and every block run that the open-resistor fault leaves unchanged, because the fault's copy of the project reaches the same folder.

We checked that reused runs give the same figures. The model bench at tt, run twice (`signoff sim signoff/coreclock.toml model --corner tt`), printed the same figures as the run of 8dcdacb, once at 276 CPU s and once from the cache at 70 CPU s, of which the 20 sequencer runs are most. The loop bench at tt from the cache took 0.19 s for its block measurements. The open-resistor fault, planted by `signoff run signoff/coreclock.toml --only faults` after the model bench had run at the three corners, printed exactly the figures of its run in 8dcdacb (bandwidth_min_mhz 1.208, 1.133 and 1.329 MHz, so it is still caught) in 81, 68 and 75 CPU s against 312, 319 and 314 s.

| part | before, CPU s | after, CPU s (estimated) |
|---|---|---|
| loop step runs | 2866 | about 2320 |
| loop block measurements | 370 | 0 |
| supply case | 549 | about 310 |
| fault lpf_resistor_open | 945 | 224 |
| whole CI | 10690 | about 8810 |

The rest of the table is unchanged. Since then the ripple shares have left the ripple bench (below, about 550 CPU s less), and CI has gained the stock flow on the sequencer (452 to 680 CPU s in the runs of doc/flow.md), the pump match row with its fault (pump_static, 8 CPU s at the three corners in `signoff sim signoff/coreclock.toml pump_static`) and the repaired sequencer's cases (the logic bench took 42 CPU s in place of 28, and its fault reruns it). That puts the whole CI at about 8750 to 9000 CPU s, a margin of a few percent at most, so the options at the end are worth keeping in view.

- The ripple bench made seven 110 ns runs through the regulator at each corner: the quiet run, the run with ripple on every path, which gives phase_deviation_pp_ps, and five runs with ripple on one path each, which give the shares (ripple_share_*_ps). No row reads the shares, so the five runs moved to a bench of their own, ripple_shares, which includes the same netlist and lock search (benches/ripple_lock.inc) and is run by hand where a path's share is wanted. They held about half the bench's time points, about 550 CPU s over the three corners. `signoff sim signoff/coreclock.toml ripple --corner tt` on d1440d2 gave phase_deviation_pp_ps = 6.34427 ps, the figure of 8dcdacb.

## Pump bench

Each pump run is one to three 95 ns transients a case, three cases a run, and the bench makes 23 runs (82 transients in 8dcdacb). At tt a transient took 16.7 CPU s for 4373 time points and its operating point 0.6 s, so sharing operating points would save little. About 80% of the time points lie at the clock edges, where the step is set by truncation error, and the 100 ps ceiling of the quiet parts is the bench's resolution. Two shorter stimuli were tried outside CI and both were rejected. The first ran as an edited benches/pump.sp (`signoff sim signoff/coreclock.toml pump` and `signoff sim signoff/cases.toml pump`), the second as edited copies of the decks of 8dcdacb, run by hand with ngspice.

| run | signed errors (low, high, code 32), ps | as in 8dcdacb, ps |
|---|---|---|
| settling cycle left out, tt | −5.20, −3.52, −5.75 | −3.12, −2.31, −4.27 |
| settling cycle left out, ss_cold | −8.08, −8.53, −6.79 | −6.58, −5.40, −11.63 |
| hold cycle replaced by a preset detector, tt | −3.121, −2.311, −4.300 | −3.120, −2.314, −4.270 |
| hold cycle replaced by a preset detector, ss_hot | −4.19, −2.96, −5.76 | −4.19, −3.16, −5.68 |
| hold cycle replaced by a preset detector, ff_cold | −0.98, −0.49, −0.31 | −0.95, −0.49, +0.01 |
| hold cycle replaced by a preset detector, sample 17 | −23.88, −27.38, −45.94 | −23.92, −27.27, −46.34 |

Without the settling cycle the first pumped cycle is measured, and it differs from a steady one by up to 5 ps. With the detector preset by `.ic` and hold released at 1 ns, the held cycle can go, which saves about 15% of each transient, but the figures move by up to 0.4 ps, and sample 17 is the worst case of the mismatch row. A bracket that is wider on the first attempt would save the 10 repeated transients of the samples, but the zero found from a line outside its bracket differs by up to 0.5 ps from the bracketed one. The bench is unchanged.

## Further options

These would cut more, but each changes what a row or check runs, so they are not taken here:

- The sequencer runs of the model bench build the RTL and start cocotb for each of their 20 runs, at about 2.5 CPU s a run and 50 s a model bench. With six model benches and the supply case's 40 runs in CI that is about 400 CPU s. Most of it was the start of Python in the simulator, not the build (Savings after d1440d2, below).
- The transistor step run compares 30 edges after the step. The largest difference lies at edge 13 at every corner, but edges 21 to 30 still reach 2.8% of the step at tt and 3.0% at ff_cold, so 20 edges would not give the same figure in general.
- The open-resistor fault runs the whole model bench, noise budget and sequencer runs included, to judge bandwidth_low. With the cache its block and noise runs are reused, and the sequencer runs (about 50 s a corner) are what is left.

## Measured in CI of d1440d2

`.ci/run` on a clean clone of d1440d2, held to six cores while a second clean clone ran on the other two, was green in 2197 s and counted 10740 CPU s, against the estimate of 8750 to 9000 s above. The benches' own CPU figures from that run, in seconds:

| part | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop, transistor step run | 991 | 934 | 1000 |
| loop, settling run | 216 | 379 | 289 |
| loop, block measurements | 9.1 | 0.2 | 0.3 |
| model bench | 341 | 227 | 235 |
| fault lpf_resistor_open (model bench) | 111 | 110 | 103 |
| supply case (cases.toml) | | 328 | 331 |
| flow bench | 851 | | |
| logic bench, and under the band-search fault | 37, 46 | | |

The reused block runs saved most of what the estimate said (the loop's block measurements and the fault's model benches), and the flow took 851 s against the 452 to 680 s of its runs outside CI. The step runs did not fall as they did side by side outside CI (728 s against 901 s at tt): in CI they took 991, 934 and 1000 s against 978, 905 and 983 s in CI of 8dcdacb, with every core of the machine busy in both runs. We have not found why. So the whole CI stays near the 10690 s of 8dcdacb, above the 9000 s aimed at, and the row ci_time in signoff/pending holds it.

The second clean clone of d1440d2, held to two cores (taskset) beside it, was green in 5112 s and counted 9866 CPU s. Its step runs took 1036, 1019 and 788 CPU s and its flow 786 s. The loop bench at tt run alone on d1440d2 outside CI, with three of the machine's eight cores busy, took 814 CPU s for its step run, so the step run's CPU time depends on the machine's load by about a fifth, and so does CI's total.

## Savings after d1440d2

Each change below was run before and after with `signoff sim signoff/coreclock.toml BENCH --corner C` on this machine, the before run with the bench's files as in 027c95a and the after run on the commit that made the change. Other work ran beside most of them, with a load of up to 15 on eight cores, so a single run's CPU time moves by up to a fifth. Where that is too coarse we give the number of time points, which does not depend on load. CPU times are the user and system time of the whole `signoff sim` unless a bench's own figure is named.

| change | CPU s before | CPU s after | figures | CI estimate, CPU s |
|---|---|---|---|---|
| start-up runs, model bench at tt (sum of the 20 runs' cpu_time_s) | 73.7 | 28.7 | the 20 startup.json files byte-identical | −370 |
| ring bench at tt | 332 | 233 | ring_sweep.dat byte-identical | −240 |
| ring bench at ss_hot, both runs side by side | 270 | 204 | ring_sweep.dat byte-identical | |
| ring bench at ff_cold | 294 | 220 | ring_sweep.dat byte-identical | |
| spur bench at tt | 174 | 141 | every printed figure identical | −70 |
| spur bench at ss_hot, both runs side by side | 127 | 116 | every printed figure identical | |
| ripple bench at tt | 187 | 192 | ripple_quiet.dat and ripple_total.dat byte-identical | −50, from the time points |
| stock flow, one thread (`make` of the flow, sum of its stages) | 1031 | 752 | slack and violations below | −200 to −280 |
| flow bench, two threads (cpu_time_s) | 1075 | 870 | as above | |

### Start-up runs

A start-up run of benches/logic/startup.py took about 4.5 CPU s, of which the simulation was 0.8 s and the Icarus build 0.02 s. Most of the rest was imports. cocotb installs pytest's assertion rewriting for every module that matches COCOTB_REWRITE_ASSERTION_FILES, which defaults to `*.py`, so numpy and scipy were rewritten too, and because the runs set PYTHONDONTWRITEBYTECODE they were compiled again from source in every run (2.3 s for the harness's imports in the simulator against 0.8 s in plain Python). OpenBLAS also starts a thread for each core when numpy loads, and with them a run took about 1 CPU s more. startup.py now limits rewriting to `test_*.py` and gives the simulator one BLAS thread. Assertions in the test module are still rewritten.

The model bench at tt from the cache took 88.1 CPU s before and 41.6 s after (its cpu_time_s). CI makes about 163 start-up runs (six model benches, the supply case at two corners and the loop bench at three), so the saving is about 2.2 s a run and 370 s in all.

Two other ways were rejected. Building the sequencer once a bench saves the 0.02 s of each Icarus build and nothing else. Running all of a bench's start-up runs in one simulator would save most of the remaining 1 s a run, but a run would then start from the state that the one before it left in any register without a reset (the upper count bits in count_window are cleared by cnt_clr, not by rst_n), so the runs would no longer be independent.

### Transistor sweeps that end at their last edge

The ring bench's 48 sweep points, the ripple bench's lock search and the spur bench's two gain runs each ran to a fixed stop time sized with room for a slow corner, then read edges that lay well before it. Each deck now carries a `.meas` on the last edge its runs read, and sets ngspice's autostop option for those runs only. A run then ends at the first time point after that edge. The tran command and its stop time are unchanged, so every point up to the edge is the one computed before, and so are the figures. If the edge is never reached, the run goes on to its stop time and the deck's own check fails as before. autostop is unset before any other run, because a run without a pending measurement would stop at its first step.

| runs | time points before | time points after |
|---|---|---|
| ring at tt (48 sweep points) | 33372 | 19648 |
| ring at ss_hot | 32731 | 19429 |
| ring at ff_cold | 34217 | 19483 |
| ripple at tt (lock search, 12 runs) | 8393 | 5000 |
| spur at tt (two gain runs, simulated time) | 220 ns each | 176.8 ns and 173.0 ns |
| spur at ss_hot (two gain runs, simulated time) | 220 ns each | 188.1 ns and 185.0 ns |

The ripple bench's saving is smaller than the noise of one run, so its CI estimate comes from the time points. Its two runs through the regulator, which hold most of its time, are unchanged.

The pump bench reads its last charge 10 ns after the fifth reference edge, at about 92 ns of the 95 ns run, so an early stop would save about 3% of its runs. That edge lies at a time and not at an edge of any node, so it was not taken.

### Stock flow

Detailed routing took 846 of the flow's 1031 CPU s in a one-thread run of the committed settings (`make -C $FLOW_HOME ... NUM_CORES=1 finish`, the stages' own CPU times added), and CI's run with two threads took 1075 s, so the thread count is not what costs. The global router left Metal4 and Metal5 almost empty (0.8% and 0.1% of their tracks) and put the load on Metal2, which also carries every pin access. The router's first pass then left 1567 violations, 928 of them spacing and shorts on Metal2, and needed three more passes.

| settings, one thread | first-pass violations | detailed route, CPU s | flow, CPU s | setup slack slow, fast (ns) | hold slack slow, fast (ns) |
|---|---|---|---|---|---|
| as committed before (one site of padding, adjustment 0.3) | 1567 | 846 | 1031 | 0.838, 1.534 | 0.316, 0.100 |
| Metal2 adjustment 0.5 | 1305 | 679 | 862 | 0.736, 1.495 | 0.326, 0.103 |
| Metal2 adjustment 0.5 and two sites of padding | 1275 | 582 | 752 | 0.499, 1.403 | 0.332, 0.104 |

Every run ended with no route violations and a 5% derate. The last settings are taken. They cost 0.34 ns of setup slack at the slow corner and leave 0.499 ns, on the paths from rst_n to en and from tick to reg_rdata[0]. With two threads, as CI runs it, the flow bench (`flow/run.sh` on 027c95a, then `signoff sim signoff/coreclock.toml flow` on 51bbeb9) took 1075 CPU s before and 870 s after, and its detailed routing gave the same violations in each pass as the one-thread run. We expect CI to save 200 to 280 CPU s. The figures in Sequencer through the stock flow (Figures) are from the bench's run of the new settings.

A thread count of one is not a saving in itself: the committed settings took 1031 CPU s with one thread against 1075 s with two.

### Not taken here

- One BLAS thread for everything CI runs (OPENBLAS_NUM_THREADS=1 exported in `.ci/run`). pytest over tests/ took 131 CPU s with the default and 83 s with one thread, with the same 459 passes (many tests run a post script in a Python of its own). The model bench at tt from the cache took 48.8 and 44.3 CPU s (`signoff sim signoff/coreclock.toml model --corner tt` on d7ba6e2, figures identical). The rest of CI's Python processes would gain a little each. This is about 100 CPU s in all and was not measured in CI.
- The logic bench's cocotb runs (benches/logic/run.py, test_sequencer and test_gain_calc) rewrite every import in the same way as the start-up runs did. In the start-up runs the two settings saved 2.4 CPU s a simulator start. The logic bench starts the simulator twice, and CI runs it twice (the bench and its fault); it was not measured.

Together the changes taken should save 930 to 1010 CPU s in CI (the estimates in the first table), about half of the 2000 s aimed at. A clean-clone CI with them was run later (below).

## Step guide in the settling run

The loop bench's settling run now takes the pump's pulses in steps of a few ps, because the default step control left up to 1.8 fC a cycle of numerical charge and set the settled error (failure note 'Loop: numerical charge set the settling run's static error'). Hand runs of the settling decks of 027c95a with the guide took 553, 1064 and 771 CPU s at tt, ss_hot and ff_cold, against 245, 424 and 311 s in the bench runs of the same code, and the bench itself took 598 and 805 s at tt and ss_hot. CI gains about 1000 to 1400 CPU s and is expected to stay above the 9000 s aimed at. The transistor step run keeps its tolerances and 20 ps ceiling. A rerun at a 10 ps ceiling took 1929 CPU s against 1156 s and moved step_error_pct by 0.02 points at tt (failure note 'Loop bench: cost of the transistor run', section '10 ps ceiling').

## Measured in CI of 7bed56b

`.ci/run` on a clean clone of 7bed56b, with an empty HOME and the whole machine of eight cores, was green in 2151 s and counted 10113 CPU s. The savings above took about 1000 CPU s off, and the settling run's step guide and its longer span took about as much back. The benches' own CPU figures from that run, in seconds:

| part | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop, settling run (with the step guide, 200, 290 and 210 cycles) | 536 | 829 | 577 |
| loop, transistor step run | 847 | 831 | 886 |
| model bench | 297 | 185 | 185 |
| supply case (cases.toml) | | 286 | 284 |
| flow bench | 699 | | |

The row ci_time in signoff/pending holds the miss. The figures of the earlier CI of ab5274f, which missed fitted_bandwidth and fitted_residual at ss_hot (doc/failures/loop-settle-pfd-start.md), were 2160 s and 10530 CPU s.

No two-core run was made of 7bed56b. The two-core run of d1440d2 took 5112 s for 9866 CPU s, so at the same rate 10113 CPU s would take about 5240 s (87 minutes), inside the 120 minutes of a two-core machine. That is an estimate, not a run.

A clean clone of adc3cf9, whose changes after 7bed56b are documents and the datasheet generator, was green in 2471 s and counted 11555 CPU s on the same eight cores. The same benches thus cost 14% more CPU in one run than in the other, so a single CI's count is a rough figure.

## Lock point bench

The lock_point bench of signoff/cases.toml runs at ss_cold alone: presets, regulator and ring measured at the corner, the sequencer's calibration on those counts, one pump deck and one ripple deck. In the clean-clone CI of 1bbc7f9 it took 361.6 CPU s (its own cpu_time_s), and the whole run 2258 s and 11066 CPU s on eight cores.

## Without the run cache

The run cache is gone: every bench simulates its own runs. A clean-clone `.ci/run` of c0f2080 with an empty HOME was green in 3621 s and counted 12860 CPU s on eight cores, 1794 CPU s more than the run of 1bbc7f9 with the cache. The README's `make` ran beside it on a second clone at nice 10, so its wall time is longer than CI alone would take.
