# Noise budget

The integrated jitter of clk_out is estimated at 1.0 GHz (N = 20) from 10 kHz to 25 MHz at every corner. Each noise source is simulated on its own at the bias it sees in lock, and its spectrum is carried to the output through the closed-loop transfer from its own injection point. The sources are independent, so their output spectra add. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from device noise at frozen bias points and from simulated sensitivities. The jitter of a noiseless transient is never quoted as random jitter.

The budget runs inside the model bench (benches/model_bench.py), after the block measurements and the sequencer runs of that corner, through the corner's own header and netlist. The code is in model/noise.py and the decks are in benches/noise/. Every deck runs in its own folder under the bench's noise/ folder, and nothing is read from another run.

## Operating point

The loop is taken at N = 20 with the band, pump code and lock rail that the sequencer picks at the corner (the row of the model bench with the largest ring gain where several codes are possible). The ring gain is then raised to the largest relative gain found over every N at that corner, times 1.0 GHz. Lock can fall anywhere in the window, and the resistor and regulator terms grow with the gain, so this is the pessimistic point.

The transfers come from the continuous-time chain of model/loop.py (filter, fitted regulator response, ring and divider, the divider's delay) with the averaged pump. The loop bandwidth is about a twentieth of the 50 MHz reference, so the averaged form holds in band. Near 25 MHz, half the reference rate, it is approximate, but the loop has little gain there.

| injection point | transfer to output timing |
|---|---|
| reference or divider timing | H = L/(1 + L) |
| pump current into vctrl | G_pump/(1 + L) |
| resistor noise current across R | G_R/(1 + L) |
| rail voltage | G_rail/(1 + L), with G_rail = Kvco T/(N s) |
| free-running ring timing | 1/(1 + L) |
| clk_out timing after the loop | 1 |

Output timing noise S_t (s²/Hz, one-sided) becomes phase noise as (2π f_out)² S_t, and the single-sideband level is half of that.

## Edge-driven blocks

The timing noise of an edge-driven block is taken at the threshold crossing of its output. We follow Terrovitis, "Simulating the Phase Noise Contribution of the Divider in a Phase Lock Loop": S_t = S_v/λ² (equations 1 and 2), the white part is folded by the ratio of the division that follows (equations 4 and 9), and the flicker part is left unaliased (equation 7).

- A transient with real edges and the next stage's load gives the output crossing at VDD/2 on the rising edge. λ is the derivative at the crossing of a quadratic through the two samples on either side. Of two or three settled edges the one with the smallest slope is kept, and the edges must be one output period apart, so a divider that stops dividing fails the run.
- Every net, the dynamic nodes included, is then held at its value at the crossing by a DC source behind a 1 GH inductor, and .noise runs at the output from 1 kHz to 1 THz with the sparse solver. The deck checks that the output froze within 1 mV of its crossing level.
- S_v is fitted to A + B/f from 10 kHz to 25 MHz. Because equation 1 takes the voltage once per edge, everything above half the block's edge rate is folded onto the baseband and added to the white level.
- The source resistors of the bench inputs are noiseless, because the reference source is not part of the IP.

| block | edge rate | inputs | load | later division |
|---|---|---|---|---|
| refbuf | 50 MHz | 100 ps edges from 50 Ω | 20 fF (pfd input and 80 µm) | 1 |
| pfd (up) | 50 MHz | ref and div, 60 to 100 ps edges from 50 Ω | 4 fF on up and dn | 1 |
| div2 | 500 MHz | 1 GHz, 50 ps edges from 50 Ω | 10 fF | 10 |
| divchain (P = 10) | 50 MHz | 500 MHz, 60 ps edges from 50 Ω | 8 fF | 1 |
| lvlshift | 1 GHz | two sines 120° apart from 200 Ω, rail at the lock point | 12 fF | 1 and 20 |
| outbuf | 1 GHz | 30 ps edges from 50 Ω | 100 fF spine | 1 |

The lvlshift output drives both clk_out and div2, so its own noise reaches the output through 1/(1 + L), and the same noise folded by 20 enters the feedback and reaches the output through H. The sum of the two slightly overstates the term. In the lvlshift noise run the latch partner x is held by a source instead of an inductor. Frozen at the out crossing, the weak x/y latch otherwise resonated at 562 MHz at ff_cold (doc/failures/lvlshift-frozen-resonance.md), so the noise of x reaching y through the latch is left out. outbuf is outside the loop and passes straight to the output.

A frozen spectrum that peaks more than 100 times (in power) over its 25 MHz level anywhere above the band is refused, because the folding would turn a resonance of the frozen circuit into timing noise.

## Pump, resistor and regulator

- Pump and bias: bias and cpump with both switches on and out held at the lock vctrl by a source, whose current is read through a noiseless one-ohm sense. In lock the pump reaches the filter only during the reset pulse, a duty cycle d of the pfd reset width times 50 MHz. The floor of the spectrum is taken as white and scaled by d. What lies above the floor is slow against the reference, so the filter sees d times its value, and its density is scaled by d².
- Loop resistor: a current noise of 4kT/R across R, at the corner's temperature and fitted R.
- Regulator: bias and regulator at the lock vref, loaded by the straight line through the ring's current at the lock rail. The load resistor stands for a conductance and is noiseless. .noise at the rail gives the rail noise, which the ring turns into frequency noise through Kvco.

## Ring

The ring's free-running timing noise comes from its impulse sensitivity and the noise current of its devices at the same instants of the cycle.

- The ring runs at the lock band on a rail held at the lock point, with lvlshift and div2 as its load. A first run without kicks gives the edges of p0. A second run places 20 small charge kicks on p0 (2 fC triangles, 10 ps wide), one every two cycles, at phases 0.025 to 0.975 of the cycle. The shift that each kick leaves on the later edges, against the run without kicks, divided by the charge gives the sensitivity h(φ) in s/C.
- The quiet run is read at each kick instant, and .noise runs at each of these bias points with p0, p1 and p2 held by sources and every inner net held through an inductor. The current into the p0 source is the node's short-circuit noise current. Its white level A(φ) is read at the ring frequency, and its flicker coefficient B(φ) from the 1 to 10 kHz decade.
- The white part gives S_t = 3·mean(h²A)/(2πf)², and the flicker part S_t = 3·mean(h√B)²/(f·(2πf)²). The factor 3 counts the three nodes, which are taken to behave alike.

Note that the ring's unused band capacitors leave bottom plates floating on their switch junctions. These charge up slowly over hundreds of nanoseconds and lengthened the period by 1.4 ps over 130 cycles at ss_hot. Comparing the kicked run with a quiet run, instead of fitting each run on its own, keeps this drift out of the sensitivity.

## Results

The tt and ss_hot figures come from `signoff sim signoff/coreclock.toml model --corner CORNER --out build/scratch/noise/model.CORNER` with the working tree at commit 670337e. At ff_cold the model bench stopped in its ring measurement at that commit (a rail of 0.94 V outside the measured 0.697 to 0.927 V), so the budget was run on its own by `build/venv/bin/python -m model.noise --params PARAMS --header HEADER --netlist NETLIST --band 3 --icode 60 --relative-gain 3.494 --out build/scratch/noise/budget.ff_cold`, with the parameters, header and netlist of the ff_cold model bench run at commit 542409c. Every figure comes from the schematic and is an estimate in ps rms from 10 kHz to 25 MHz at 1.0 GHz. The model bench prints them as model.jitter_SOURCE_ps and model.jitter_rms_ps. The reference source is not included.

| source | tt | ss_hot | ff_cold | allowance, worst corner |
|---|---|---|---|---|
| refbuf | 0.04 | 0.07 | 0.03 | 0.7 with pfd |
| pfd | 0.08 | 0.13 | 0.04 |  |
| div2 | 0.07 | 0.13 | 0.04 | 0.7 with divchain |
| divchain | 0.07 | 0.12 | 0.04 |  |
| cpump and bias | 0.70 | 0.92 | 0.58 | 1.0 |
| loop-filter R | 4.18 | 5.18 | 3.59 | 4.5 |
| regulator | 2.26 | 3.09 | 1.82 | 3.0 |
| ring | 1.37 | 1.78 | 1.17 | 3.0 |
| lvlshift | 0.16 | 0.18 | 0.23 | 0.5 with outbuf |
| outbuf | 0.02 | 0.03 | 0.01 |  |
| total, root sum of squares | **5.00** | **6.36** | **4.24** | 6.4 (limit 15, stretch 11) |

| operating point and run | tt | ss_hot | ff_cold |
|---|---|---|---|
| band at N = 20 | 4 | 6 | 3 |
| pump code | 63 | 67 | 60 |
| ring gain used (GHz/V at 1.0 GHz) | 3.37 | 3.33 | 3.49 |
| phase noise at 1 MHz (dBc/Hz) | -98.0 | -96.0 | -99.3 |
| mean ring sensitivity (fs/fC) | -38.2 | -53.1 | -36.1 |
| spread of the kick shifts (fs) | 0.66 | 0.76 | 0.31 |
| CPU time of the budget (s) | 193 | 247 | 263 |

The loop-filter resistor is the largest term at every corner and exceeds its allowance at ss_hot, where R is 5.0 kΩ at 125 °C. The term grows with the ring gain, which is taken here at 3.3 to 3.5 GHz/V. The regulator at ss_hot is also slightly above its line. Every total stays below the stretch limit.

The plots in doc/plots/phase_noise_CORNER.png show the same spectra by source and are drawn by `build/venv/bin/python benches/noise/plot.py` from the phase_noise.csv of each run.

## Limits of the estimate

- A frozen output node integrates noise over its own time constant rather than over the edge, which lasts a few tens of picoseconds. We expect this to make the edge terms, the flicker part in particular, pessimistic.
- Only the rising edge at VDD/2 is used, and the next stage's threshold differs somewhat from VDD/2.
- The ring's three nodes are taken to be alike, although lvlshift loads only p0 and p1. Noise of the band decoder's supply filter is not included.
- The pump's noise between reset pulses (off-state leakage) is left out.
- In the lvlshift run the latch partner x is held, which leaves out the noise that reaches y through the weak latch.
- The ring sensitivity is taken with 2 fC kicks. A one-off run outside CI at tt (model.noise.ring_sensitivity on the tt run's parameters, band 4, with 1 fC and with 4 fC, in build/scratch/noise/linearity.tt) gave the same rms sensitivity within 1% and means of -38.4 and -39.2 fs/fC against -38.2 at 2 fC, so the kicks are small enough.
- The loop transfers use the averaged pump, with the pfd and divider delay as a pure delay.

## Tests

tests/test_noise.py checks the loop transfers against closed forms (in-band pump noise gives T/Icp, resistor and rail noise out of band are integrated by the ring, H and 1/(1 + L) add to one), the integral of flat and 1/f spectra, the single-sideband level, 4kT/R, the duty-cycle scaling of the pump, the ring's weighting of white and flicker noise with a constant and a sinusoidal sensitivity (which catches a factor of 2), the recovery of kick shifts of both signs under a drifting period, and the picking of the operating point and the slowest edge with unequal values in both orders. A lost edge, an unknown device in the netlist, a missing or garbled spectrum and a spectrum that does not cover the band must fail. tests/test_edge_noise.py holds the tests of the edge method itself.

## Schematic and extraction

The budget takes div2's edge slope, lvlshift's edge, and the ring's impulse sensitivity and device noise from whatever netlist the corner gives it, so in sign-off they come from the merged extraction of the drawn block (doc/extraction.md). The table holds the model bench of `.ci/run` on a clean clone of cb462b9 (extracted) against `signoff sim signoff/coreclock.toml model --corner CORNER --schematic` on the same circuits (schematic), and the same pair for the ripple bench. Both are estimates from simulated sensitivities and device noise.

| figure | tt, schematic | tt, extracted | ss_hot, schematic | ss_hot, extracted | ff_cold, schematic | ff_cold, extracted |
|---|---|---|---|---|---|---|
| integrated jitter, ps rms | 5.43 | 5.40 | 6.91 | 6.69 | 4.64 | 4.73 |
| ring share, ps rms | 1.49 | 1.58 | 1.96 | 1.99 | 1.26 | 1.39 |
| div2 share, ps rms | 0.065 | 0.072 | 0.117 | 0.130 | 0.042 | 0.047 |
| lvlshift share, ps rms | 0.086 | 0.102 | 0.120 | 0.263 | 0.125 | 0.092 |
| ring impulse sensitivity, mean, fs/fC | -38.6 | -44.3 | -55.4 | -58.1 | -37.4 | -43.2 |
| ring gain at the noise point, GHz/V | 3.41 | 3.27 | 3.36 | 3.16 | 3.67 | 3.57 |
| phase noise at 1 MHz, dBc/Hz | -96.9 | -96.7 | -94.8 | -95.0 | -98.3 | -97.9 |
| supply ripple, 10 mV at 40 MHz, ps p-p | 6.75 | 6.34 | 6.26 | 6.34 | 6.97 | 7.02 |

The extracted ring's mean impulse sensitivity is 5 to 16% larger than the schematic's, and its noise share rises by 2 to 10%. The resistor and the regulator set most of the total, which moves by at most 3.2%. The lvlshift share at ss_hot doubles on the extraction but stays near 0.26 ps. The supply-ripple figure moves by at most 0.41 ps.
