# abeam-coreclock

abeam-coreclock is a supply-regulated ring PLL on IHP SG13G2 that clocks the cores of a many-core accelerator at 0.6 to 1.0 GHz in 100 MHz steps. It multiplies a 50 MHz reference by N = 12 to 20 and runs from 1.2 V ±5% over -40 to 125 °C. The ring oscillator sits on its own rail, which a PMOS-pass regulator copies from the loop-filter voltage, so the digital neighbours on VDD reach it only through the regulator. The IP is delivered as hand-written ngspice netlists on sg13_lv devices, rppd and cap_cmim (circuits/), with block and loop testbenches (benches/) and measurement code in Python (coreclock/).

## Block diagram

```
ref_in ─ refbuf ─ pfd ═ up/dn ═ cpump ─ vctrl (lpf: R, C1 ║ C2) ─ regulator ─ rail
                   ▲                ▲ icode[6:0]  ▲ c1 ◄─ presets (3 taps of VDD)   │
                   │                bias          sequencer                    ring (band[2:0])
                   └─ divchain (÷6..10) ─ div2 ─┬──────────── lvlshift ◄────────────┘
                                                 └─ prescaler (count, tick) └─ outbuf ─ clk_out (100 fF)
```

| cell | function |
|---|---|
| refbuf | two-inverter squarer for the reference |
| pfd | tristate detector of two resettable latches, reset pulse about 250 ps at tt |
| cpump | current-steering pump, 7-bit current with 0.25 µA LSB, make-before-break switches, servo-matched up current, two-stage dummy follower |
| bias | pump and regulator currents of the form k·VDD/R_b, with R_b an rppd matched to the filter resistor |
| lpf | R = 4.5 kΩ rppd, C1 = 180 pF and C2 = 5.8 pF cap_cmim |
| presets | C1 held at 0.66, 0.70 or 0.74 of VDD from an rppd divider during calibration |
| regulator | OTA and 2400 µm PMOS pass device, about 450 pF of MOS decap on the rail |
| ring | three-stage inverter ring at L = 0.26 µm, seven graded MIM capacitors a node from a thermometer decode of band[2:0], step about 1.22 |
| lvlshift | rail-to-VDD level shifter from two ring phases |
| div2 | TSPC divide-by-2 |
| div23, divchain | TSPC 2/3 cells, three in a chain with range extension, P = 6 to 10 |
| prescaler | 4-bit counter of static flip-flops with clear and enable, and an always-running divide-by-16 tick for the loss-of-reference detector |
| outbuf | glitch-free gated, tapered buffer into the 100 fF spine, with reference bypass |
| pll | top level, included by the loop bench |

The sequencer is in rtl/ (doc/sequencer.md), the sampled z-domain loop model and its noise budget are in model/ (doc/noise.md), and every cell's ports are in doc/ports.md. The loop bench takes its codes from the sequencer run against the model at each corner.

## Results

Figures at three corners from the runs of this revision (schematic, `signoff sim signoff/coreclock.toml BENCH --corner CORNER`):

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| model bandwidth, MHz (model) | 2.35 to 2.45 | 2.35 to 2.47 | 2.45 to 2.53 | 2.0 to 3.0 |
| model peaking, dB (model) | 0.87 | 0.78 | 0.97 | 1.5 |
| lock time, µs (model with the sequencer RTL) | 15.3 | 15.3 | 16.2 | 20 |
| integrated jitter, ps rms (model estimate) | 5.00 | 6.36 | 4.24 | 15 |
| supply ripple, ps p-p (schematic) | 7.08 | 6.28 | 7.00 | 12 |
| loop power, mW (schematic, run 2) | 8.37 | 5.90 | 9.78 | 14 at tt |
| step error against the model, % (schematic) | 5.89 | 5.69 | 7.41 | 20 |
| loop.locked (schematic, two runs) | 1 | 1 | 1 | 1 |
| lockdet threshold, ns (schematic) | 0.915 | 1.348 | 0.677 | 0.6 to 1.5 |

The loop figures (power, step error and loop.locked) are from `.ci/run` in a clean clone on 2026-12-22 (`signoff run signoff/coreclock.toml`, loop bench, schematic), after the sign check's window was mended (doc/failures/loop-step-sign.md) and 50 fF was put on ref_in (doc/failures/loop-ff-cold-timestep.md). That CI run took 1855 s on this 8-core machine.

The table below is from the earlier whole-loop sign-off and is kept for its record; where it differs, the table above is newer. What is still open is in signoff/pending.


Every figure below comes from the schematic (no layout is drawn yet) and names the run that made it. `signoff run` is `signoff run signoff/coreclock.toml`, whose figures are in build/signoff/coreclock/spec/values.csv after a run.

| figure | value | limit | run | source |
|---|---|---|---|---|
| whole transistor loop at N = 20, tt: locked | 1 | 1 | `signoff run`, loop bench, tt | schematic |
| settling time from release, phase error 2 ns | 2.55 µs | | `signoff run`, loop bench, tt | schematic |
| final phase error (mean of the last 32 edges) | 45 (worst edge 78) ps | 100 ps an edge | `signoff run`, loop bench, tt | schematic |
| supply power at 1.0 GHz in lock | 6.18 mW | 14 mW | `signoff run`, loop bench, tt | schematic |
| CPU time of the loop run, one thread | 2477 s | | `signoff run`, loop bench, tt | schematic |
| coverage, slowest band at the lowest rail, 1.14 V | 189 / 151 / 274 MHz | at most 600 MHz | `signoff run`, ring bench, tt / ss_hot / ff_cold | schematic |
| coverage, fastest band at the highest rail, 1.14 V | 1908 / 1538 / 2408 MHz | at least 1000 MHz | `signoff run`, ring bench, tt / ss_hot / ff_cold | schematic |
| smallest overlap of adjacent bands, 1.14 V | 82.9 / 78.5 / 85.0 % | at least 10 % | `signoff run`, ring bench, tt / ss_hot / ff_cold | schematic |
| largest local ring gain in the lock window, 1.14 V | 3.33 / 2.91 / 3.57 GHz/V | plan: 3.5 GHz/V | `signoff run`, ring bench, tt / ss_hot / ff_cold | schematic |
| div2 divides at band 7, top of the range | 1 / 1 / 1 | 1 | `signoff run`, ring bench, tt / ss_hot / ff_cold | schematic |
| static phase error, worst of code 76 at both presets and code 32 | 4.6 / 4.8 / 2.3 ps | at most 50 ps | `signoff run`, pump bench, tt / ss_hot / ff_cold | schematic |
| static phase error, 20 fixed-seed mismatch samples, worst | 69.1 ps (sample 7, code 32) | at most 50 ps | `signoff run`, pump bench, tt | schematic, unmet |
| reference spur | −68.8 / −66.8 / −56.6 dBc | at most −35 dBc | `signoff run`, spur bench, tt / ss_hot / ff_cold | schematic |
| phase deviation for 10 mV at 40 MHz on the supply | 10.3 / 13.5 / 8.4 ps | at most 12 ps | `signoff run`, ripple bench, tt / ss_hot / ff_cold | schematic, unmet at ss_hot |
| regulator bandwidth, phase margin, PSR at 40 MHz | 45.8 MHz, 69.4°, −32.4 dB | plan: 25 MHz, 60°, −30 dB | `signoff sim signoff/coreclock.toml regulator --corner tt` | schematic, fitted ring load |
| regulator output noise at 10 MHz | 2.44 nV/√Hz | plan: 5 nV/√Hz | same run | schematic, estimate |
| refbuf timing jitter, 10 kHz to 25 MHz, in band | 75 fs | plan: 0.7 ps with the pfd | `python3 benches/edge_noise.py`, tt | schematic, estimate |
| div2 timing jitter, 10 kHz to 25 MHz, in band | 118 fs | plan: 0.7 ps with divchain | `python3 benches/edge_noise.py`, tt | schematic, estimate |
| bandwidth, peaking, jitter, lock time, model agreement | not built | | | model, later |

The tuning curves (doc/plots/ring_tuning_tt.png) come from a ring bench run with `signoff sim` at tt and 1.2 V, drawn by benches/ring_plot.py. The lock transient (doc/plots/lock_transient_tt.png) comes from the loop bench of the `signoff run` above, drawn by benches/loop_plot.py.

![tuning curves](doc/plots/ring_tuning_tt.png)

![lock transient](doc/plots/lock_transient_tt.png)

Random jitter and phase noise are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Running it

```
make
make test
```

`make` creates a Python environment in build/venv with the packages of requirements.txt and runs the sign-off of signoff/coreclock.toml, which includes the whole transistor loop at tt. `make test` runs the measurement and netlist tests with pytest. `.ci/run` does the same from a fresh clone, after installing the Debian packages it needs, runs `signoff run` on every configuration in signoff/ (coreclock.toml and cases.toml) and prints signoff/pending at the end. On the 8-core machine one such run took 3158 s before signoff/cases.toml was added (that configuration takes about 80 s on its own), most of it the whole transistor loop, which runs at all three corners in parallel at about 40 CPU minutes each. That is over the 30 minutes aimed at.

Other targets: `make loop`, `make ring` and `make pump` run one bench at tt with `signoff sim`; `make tables` regenerates the sizing tables; `make swaps` reruns the behavioural-to-transistor swap sequence of the loop; `make noise` runs the edge timing-noise estimates.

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
