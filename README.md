# abeam-coreclock

abeam-coreclock is a supply-regulated ring PLL on IHP SG13G2 that clocks the cores of a many-core accelerator at 0.6 to 1.0 GHz in 100 MHz steps. It multiplies a 50 MHz reference by N = 12 to 20 and runs from 1.2 V ±5% over -40 to 125 °C. The ring oscillator sits on its own rail, which a PMOS-pass regulator copies from the loop-filter voltage, so the digital neighbours on VDD reach it only through the regulator. The IP is delivered as hand-written ngspice netlists on sg13_lv devices, rppd and cap_cmim (circuits/), with block and loop testbenches (benches/) and measurement code in Python (coreclock/).

## Block diagram

```
ref_in ─ refbuf ─ pfd ═ up/dn ═ cpump ─ vctrl (lpf: R, C1 ║ C2) ─ regulator ─ rail
                   ▲  └ lockdet      ▲ icode[6:0]  ▲ c1 ◄─ presets (3 taps of vbg)   │
                   │                bias (vbg)    sequencer                    ring (band[2:0])
                   └─ divchain (÷6..10) ─ div2 ─┬──────────── lvlshift ◄────────────┘
                                                 └─ prescaler (count, tick) └─ outbuf ─ clk_out (100 fF)
```

| cell | function |
|---|---|
| refbuf | two-inverter squarer for the reference |
| pfd | tristate detector of two resettable latches, reset pulse about 250 ps at tt |
| lockdet | flags a PFD pulse wider than about 1 ns, for the sequencer's lock and loss-of-lock tests |
| cpump | current-steering pump, 7-bit current with 0.25 µA LSB, make-before-break switches, servo-matched up current, two-stage dummy follower |
| bias | vbg, the difference of a PMOS and an NMOS threshold scaled by a resistor ratio, with a start-up path, and pump and regulator currents of the form k·vbg/R_b, with R_b an rppd matched to the filter resistor |
| lpf | R = 4.5 kΩ rppd, C1 = 180 pF and C2 = 5.8 pF cap_cmim |
| presets | a follower that holds C1's top plate at 0.75, 0.82 or 0.89 V, taps of a ladder referred to vbg, during calibration |
| regulator | OTA and 2000 µm PMOS pass device, about 450 pF of MOS decap on the rail |
| ring | three-stage inverter ring at L = 0.26 µm, seven graded MIM capacitors a node from a thermometer decode of band[2:0], step about 1.22 |
| lvlshift | rail-to-VDD level shifter from two ring phases, on its own filtered supply, with a header and input clamps for power-down |
| div2 | TSPC divide-by-2, held with its output high in power-down |
| div23, divchain | TSPC 2/3 cells, three in a chain with range extension, P = 6 to 10 |
| prescaler | 4-bit counter of static flip-flops with clear and enable, and an always-running divide-by-16 tick for the loss-of-reference detector |
| outbuf | glitch-free gated, tapered buffer into the 100 fF spine, with reference bypass |
| pll | top level, included by the loop bench |

The sequencer is in rtl/ (doc/sequencer.md), the sampled z-domain loop model and its noise budget are in model/ (doc/noise.md), and every cell's ports are in doc/ports.md. The loop bench takes its codes from the sequencer run against the model at each corner.

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit 1bbc7f9 on 2026-12-25, on eight cores (`signoff run signoff/coreclock.toml`, whose figures are in build/signoff/coreclock/spec/values.csv after a run). ring, lvlshift and div2 are simulated from the merged extraction of their layouts in every bench, so "extracted" below means the drawn oscillator with the other blocks as schematics. doc/datasheet.md gives the same figures with the rest of the IP's characteristics.

| figure | tt | ss_hot | ff_cold | limit | bench, source |
|---|---|---|---|---|---|
| slowest band at the lowest rail, 1.14 V, MHz | 183.6 | 146.6 | 266.1 | at most 600 | ring, extracted |
| fastest band at the highest rail, 1.14 V, MHz | 1684 | 1349 | 2140 | at least 1000 | ring, extracted |
| smallest overlap of adjacent bands, % | 85.2 | 81.4 | 86.8 | at least 10 | ring, extracted |
| static phase error, worst over the lock range, ps | 4.27 | 5.68 | 0.95 | 50 | pump, schematic |
| static phase error, 20 mismatch samples, worst, ps | 46.3 | | | 50 | pump, schematic |
| reference spur, dBc | −69.5 | −66.8 | −71.8 | −35 | spur, extracted ring gain |
| supply ripple, 10 mV at 40 MHz, ps p-p | 6.82 | 6.33 | 7.19 | 12 | ripple, extracted |
| bandwidth over every N, MHz | 2.29 to 2.38 | 2.30 to 2.42 | 2.34 to 2.41 | 2.0 to 3.0 | model, measured blocks, extracted oscillator |
| peaking, dB | 0.89 | 0.79 | 1.00 | 1.5 | model, measured blocks, extracted oscillator |
| lock time, µs | 15.3 | 15.3 | 14.8 | 20 | model with the sequencer RTL |
| margin of the sequencer's start wait over C1's settling, ns | 345 | 49 | 509 | at least 0 | model, bias and presets schematic |
| margin of its wait after a preset move, ns | 273 | 233 | 195 | at least 0 | model, bias and presets schematic |
| integrated jitter, 10 kHz to 25 MHz, ps rms | 5.81 | 7.34 | 4.63 | 15 | model, estimate from simulated noise, extracted oscillator |
| loop locked, two runs | 1 | 1 | 1 | 1 | loop, extracted |
| step response against the model from the run's own start, % of the step | 4.16 | 3.58 | 5.53 | 20 | loop, extracted |
| bandwidth of the model fitted to the settling run, MHz | 2.15 | 2.12 | 2.16 | 2.0 to 3.0 | loop, extracted |
| peaking of the model fitted to the settling run, dB | 0.87 | 0.88 | 0.99 | 1.5 | loop, extracted |
| residual of that fit, % of the run's rms error | 1.57 | 3.52 | 2.01 | 10 | loop, extracted |
| supply power in lock at 1.0 GHz, mW | 7.75 | 5.57 | 10.35 | 14 at tt | loop, extracted |
| pump up/dn mismatch over 0.65 to 0.90 V at 1.14 V, % | 0.47 | 1.58 | 0.47 | 3 | pump_static, schematic |
| logic cases run, failures, unknown outputs after reset | 28, 0, 0 | | | 6, 0, 0 | logic, RTL |
| sequencer setup slack, slow and fast Liberty, ns | 0.499, 1.403 | | | 0 | flow, stock OpenROAD flow |
| sequencer hold slack, slow and fast Liberty, ns | 0.332, 0.104 | | | 0 | flow, stock OpenROAD flow |
| derate, %, and detailed-route violations | 5, 0 | | | 5, 0 | flow, stock OpenROAD flow |

doc/noise.md compares the jitter and ripple figures with the schematic's at each corner, and doc/extraction.md the ring's frequency.

The whole IP draws 81.6, 22.2 and 158.9 µA in power-down at tt, ss_hot and ff_cold, most of it in divchain, whose dynamic nodes float with the clock stopped, and in the gate leakage of outbuf's decap (`signoff sim signoff/coreclock.toml powerdown --corner CORNER`, schematic, doc/failures/powerdown-clock-chain.md). The lockdet threshold (0.913, 1.351 and 0.674 ns at the three corners, against 0.6 to 1.5 ns) comes from `signoff sim signoff/coreclock.toml lockdet --corner CORNER` on the schematic. Random jitter and phase noise are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient (doc/noise.md, doc/plots/phase_noise_CORNER.png).

The whole transistor loop from the middle preset (`make loop-full`) was last run when it was the sign-off's loop bench, in an earlier revision. It locked at tt, settled in 2.55 µs from a 2 ns phase error and ended with a mean phase error of 45 ps over the last 32 edges, in 2477 CPU seconds. It has not been rerun on this revision.

The corner crossings are run outside CI (doc/crossings.md). Four faults are planted by the sign-off in a copy of the project (tests/faults/ and signoff/oscillator.toml): a band search that keeps the farther band, which fails 11 of the 28 logic cases; an open filter resistor, which leaves R at one unit and moves the model's lowest bandwidth to 1.21, 1.14 and 1.32 MHz at tt, ss_hot and ff_cold; a pump replica whose NMOS switch is held off, which moves the pump's up/dn mismatch to 18.2, 19.6 and 17.4% (`signoff sim` of pump_static on a patched copy); and the Via1 to each band switch gate of the drawn ring left out, which LVS catches in signoff/oscillator.toml. All four were caught in the run above.

The sequencer goes through the kit's stock OpenROAD-flow-scripts flow on ihp-sg13g2 in the flow bench (`make flow`, doc/flow.md), with the slow and fast Liberty and a 5% derate. In the run above it placed 5159 cells (79414 µm² of cell area) on a 410 µm square die.

![lock transient](doc/plots/lock_transient_tt.png)

## Running it

```
make
make test
```

`make` creates a Python environment in build/venv with the packages of requirements.txt, draws and extracts ring, lvlshift and div2 (`make extracted`, below), and runs the sign-off of signoff/coreclock.toml at its three corners. `make test` runs the measurement, model, logic and netlist tests with pytest. `.ci/run` does the same from a fresh clone, after installing the Debian packages it needs. It then builds the drawn cells and their merged extractions (`make extracted`, which needs PYTHON_EXE to name a Python with KLayout's module and adds gdstk in a venv on top of it, build/layoutenv), runs `signoff run` on every configuration in signoff/ (coreclock.toml, cases.toml and oscillator.toml) and prints signoff/pending and its own time at the end. On a clean clone of c0f2080 with an empty HOME it was green in 3621 s and 12860 CPU seconds on eight cores, with a second clone's `make` running beside it. Clean clones of d1440d2 took 5112 s and 9866 CPU seconds held to two cores (taskset). The CPU time is above the 9000 s aimed at, and signoff/pending holds it (doc/ci-cost.md). The loop bench is the largest part, about 1400 to 1700 CPU seconds a corner, then the pump bench's 23 runs and the stock flow. Every bench simulates its own runs: no result is shared between benches or kept between runs.

Other targets: `make ring` and `make pump` run one bench at tt with `signoff sim`, and `make loop` runs the two-run loop bench at tt. `make loop-full` runs the whole transistor loop from the preset at tt, `make loop-fine` reruns the tt transistor step run at a 10 ps step ceiling (doc/failures/loop-step-cost.md), `make swaps` reruns the behavioural-to-transistor swap sequence of the loop, `make tables` regenerates the sizing tables, `make noise` runs the edge timing-noise estimates, `make logic` runs the logic bench and `make flow` takes the sequencer through the stock OpenROAD flow (doc/flow.md).

## Sign-off

The project needs the `signoff` tool on the PATH. It runs the benches at the corners of signoff/coreclock.limits.toml (tt, ss_hot and ff_cold, copied unchanged from the specification's locked limits) and holds each figure to its row. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which also names every cell and fault of the specification that is not built yet.

## Repository

| folder | contents |
|---|---|
| circuits/ | one block a file, ngspice subcircuits |
| benches/ | testbenches and their post-processing scripts, the loop swap sequence and its behavioural stand-ins |
| coreclock/ | measurement code (lock figures, edge timing noise, waveform reading, worst-case picking) |
| tables/ | gm/ID and inverter-delay tables, generated by tools/sizing_tables.py |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review, sequencer rules, noise method, failure notes, plots |
| tests/ | pytest tests, with inputs the project writes in tests/cases/ |
