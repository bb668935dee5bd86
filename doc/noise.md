# Noise budget

The integrated jitter of clk_out is estimated at 1.0 GHz (N = 20) from 10 kHz to 25 MHz at every corner. Each noise source is simulated on its own at the bias it sees in lock, and its spectrum is carried to the output through the closed-loop transfer from its own injection point. The sources are independent, so their output spectra add. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from device noise at frozen bias points and from simulated sensitivities. The jitter of a noiseless transient is never quoted as random jitter.

The budget runs inside the model bench (benches/model_bench.py), after the block measurements and the sequencer runs of that corner, through the corner's own header and netlist. The code is in model/noise.py and the decks are in benches/noise/. Every deck runs in its own folder under the bench's noise/ folder, those of one lock band under noise/bandB/, and nothing is read from another run.

## Operating point

The budget is evaluated at every lock row of the model bench at the corner, each with the band, pump code and rail that the sequencer sets there, and the worst total is reported. A row at N = 20 is taken as it is. A row at another N is carried to 1.0 GHz with its own code and its own ring gain per hertz of output, so its gain at 1.0 GHz is its Kvco times 20/N. The sequencer's code is K·N/s, and the count slope s grows with N times that relative gain, so the row's code is the one that the sequencer would set for a 1.0 GHz lock with that gain, and the loop keeps the bandwidth that the sequencer gives it. Lock can fall anywhere in the window, and the resistor and regulator terms grow with the gain, so the rows at other N bound the gain that a 1.0 GHz lock can meet at the corner.

The ring, the regulator, lvlshift and the pump are simulated at every band that the rows at N = 20 use, with the rail and vctrl of that lock. A row at N = 20 is combined with its own band, and a row at another N with every band at N = 20. The pump is run at the code of each row. The log prints the jitter of every pair, and the figures give the terms of the worst one with its N, band, code and gain (noise_n, noise_band, noise_icode, noise_kvco_ghz_per_v).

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
| pfd (up and dn) | 50 MHz | ref and div, 60 to 100 ps edges from 50 Ω | 4 fF on up and dn | 1 |
| div2 | 500 MHz | 1 GHz, 50 ps edges from 50 Ω | 10 fF | 10 |
| divchain (P = 10) | 50 MHz | 500 MHz, 60 ps edges from 50 Ω | 8 fF | 1 |
| lvlshift | 1 GHz | two sines 120° apart from 200 Ω, rail at the lock point | 12 fF | 1 and 20 |
| outbuf | 1 GHz | 30 ps edges from 50 Ω | 100 fF spine | 1 |

The pfd is run twice, once with its output at up and once at dn. The pump's charge in a cycle is set by the time between the rising edges of up and dn, and the two flip-flops are independent, so their terms add in power. The pfd row below holds both.

The lvlshift output drives both clk_out and div2, so its own noise reaches the output through 1/(1 + L), and the same noise folded by 20 enters the feedback and reaches the output through H. The sum of the two slightly overstates the term. In the lvlshift noise run the latch partner x is held by a source instead of an inductor. Frozen at the out crossing, the weak x/y latch otherwise resonated at 562 MHz at ff_cold (doc/failures/lvlshift-frozen-resonance.md), so the noise of x reaching y through the latch is left out. outbuf is outside the loop and passes straight to the output.

A frozen spectrum that peaks more than 100 times (in power) over its 25 MHz level anywhere above the band is refused, because the folding would turn a resonance of the frozen circuit into timing noise.

## Pump, resistor and regulator

- Pump and bias: bias and cpump with both switches on and out held at the lock vctrl by a source, whose current is read through a noiseless one-ohm sense, from 1 kHz to 100 GHz. In lock the pump reaches the filter only while the reset pulse holds both switches on. That gate multiplies the noise current, so every offset f collects the spectrum at f + k·50 MHz for every integer k, weighted by |c_k|², the power of the gate's k-th harmonic. The gate is a trapezoid as wide at half height as the pfd reset pulse, with ramps of VDD over the faster of the up and dn slopes that the pfd runs measure. We expect the switch current to change no faster than its gate drive, so these ramps should keep more of the high harmonics than the pump sees. The sum runs over every harmonic whose sidebands stay inside the sweep, and the power that the gate has left beyond them (Parseval) is taken at the highest level of the spectrum above the last harmonic. A white spectrum then passes 50 MHz·(w − t/3) of its level for a gate of width w and ramps t, which is the duty cycle d for sharp edges, and noise that is slow against the reference passes d².
- Loop resistor: a current noise of 4kT/R across R, at the corner's temperature and fitted R.
- Regulator: bias and regulator at the lock vref, loaded by the straight line through the ring's current at the lock rail. The load resistor stands for a conductance and is noiseless. .noise at the rail gives the rail noise, which the ring turns into frequency noise through Kvco.

## Ring

The ring's free-running timing noise comes from its impulse sensitivity and the noise current of its devices at the same instants of the cycle.

- The ring runs at the lock band on a rail held at the lock point, with lvlshift and div2 as its load. A first run without kicks gives the edges of p0. A second run places 20 small charge kicks on p0 (2 fC triangles, 10 ps wide), one every two cycles, at phases 0.025 to 0.975 of the cycle. The shift that each kick leaves on the later edges, against the run without kicks, divided by the charge gives the sensitivity h(φ) in s/C.
- The quiet run is read at each kick instant, and .noise runs at each of these bias points with p0, p1 and p2 held by sources and every inner net held through an inductor. The current into the p0 source is the node's short-circuit noise current. The noise runs are given a summary count, so ngspice keeps the spectrum of every device as well as the total. The device names differ between schematic and extraction, so a short sweep at the first point lists them first. The device spectra must add up to the total within 1% at every frequency.
- For each device k, its white level A_k(φ) is read at the ring frequency, and its flicker coefficient B_k(φ) from the 1 to 10 kHz decade, after the white level is taken off.
- The white part gives S_t = 3·mean(h²·ΣA_k)/(2πf)². The flicker of each device is a slow source of its own, modulated by that device's bias, so the flicker part is S_t = 3·Σ_k mean(h√B_k)²/(f·(2πf)²), summed in power over the devices. The pull-up and pull-down of a stage conduct in opposite halves of the cycle, where h has opposite signs, so a single source with B = ΣB_k would let them cancel. The factor 3 counts the three nodes, which are taken to behave alike.

Note that the ring's unused band capacitors leave bottom plates floating on their switch junctions. These charge up slowly over hundreds of nanoseconds and lengthened the period by 1.4 ps over 130 cycles at ss_hot. Comparing the kicked run with a quiet run, instead of fitting each run on its own, keeps this drift out of the sensitivity.

## Results

The figures come from `signoff sim signoff/coreclock.toml model --corner CORNER --out build/scratch/model_CORNER` on commit a4ba6f0, which simulates ring, lvlshift and div2 from their merged extraction and the other blocks from their schematics. The earlier figures come from the same command on commit 027c95a (build/scratch/base_CORNER), before the budget was evaluated at every lock row, before the ring's flicker was taken per device and the pump's noise as an aliased sum, and with the pfd's up output alone. Every figure is an estimate in ps rms from 10 kHz to 25 MHz at 1.0 GHz. The model bench prints them as model.jitter_SOURCE_ps and model.jitter_rms_ps. The reference source is not included.

| source | tt, earlier | tt | ss_hot, earlier | ss_hot | ff_cold, earlier | ff_cold | allowance, worst corner |
|---|---|---|---|---|---|---|---|
| refbuf | 0.04 | 0.04 | 0.07 | 0.07 | 0.03 | 0.03 | 0.7 with pfd |
| pfd | 0.08 | 0.10 | 0.13 | 0.17 | 0.04 | 0.06 |  |
| div2 | 0.07 | 0.07 | 0.13 | 0.13 | 0.05 | 0.05 | 0.7 with divchain |
| divchain | 0.06 | 0.06 | 0.11 | 0.11 | 0.04 | 0.04 |  |
| cpump and bias | 0.72 | 0.97 | 0.92 | 1.26 | 0.60 | 0.80 | 1.0 |
| loop-filter R | 4.46 | 4.57 | 5.38 | 5.59 | 3.97 | 4.02 | 4.5 |
| regulator | 2.50 | 2.60 | 3.29 | 3.48 | 2.09 | 2.13 | 3.0 |
| ring | 1.58 | 2.20 | 1.99 | 2.75 | 1.39 | 1.88 | 3.0 |
| lvlshift | 0.10 | 0.10 | 0.26 | 0.26 | 0.09 | 0.09 | 0.5 with outbuf |
| outbuf | 0.02 | 0.02 | 0.03 | 0.03 | 0.01 | 0.01 |  |
| total, root sum of squares | 5.40 | **5.78** | 6.69 | **7.26** | 4.73 | **4.99** | 6.4 (limit 15, stretch 11) |

| worst point and run | tt | ss_hot | ff_cold |
|---|---|---|---|
| pairs evaluated | 8 | 10 | 8 |
| lock row of the worst pair (N, band, code) | 16, 4, 50 | 12, 4, 53 | 12, 1, 47 |
| band at N = 20 | 5 | 7 | 4 |
| ring gain carried to 1.0 GHz (GHz/V) | 3.27 | 3.16 | 3.55 |
| N = 20 row alone, worst of its codes (ps) | 5.53 | 6.78 | 4.85 |
| phase noise at 1 MHz (dBc/Hz) | -96.0 | -94.1 | -97.3 |
| mean ring sensitivity (fs/fC) | -44.3 | -58.1 | -43.2 |
| spread of the kick shifts (fs) | 0.48 | 0.87 | 0.42 |

At every corner the worst pair is a row at another N, whose relative gain exceeds that of the N = 20 row. At ss_hot the earlier budget took that gain (3.16 GHz/V) with the N = 20 code of 58, a loop of 2.53 MHz. The sequencer sets 53 for that gain, which gives the 2.30 MHz of its own rows, and the narrower loop raises the resistor, regulator and ring terms.

Taken per device, the ring's flicker term at ss_hot is 2.5 times what one source per node gave (2.4 times at tt), because the pull-up and pull-down no longer cancel. With the narrower loop as well, the ring term rises from 1.99 to 2.75 ps. The flicker comes from the stage that drives p0, about 90% from its pull-up and 10% from its pull-down, and no other device shows flicker above its white level in the 1 to 10 kHz decade. The pump's gated level in band is 0.93 to 1.01 times d times its level at 1 MHz, where the old floor gave 0.53. The gate's ramps are 54, 77 and 38 ps at tt, ss_hot and ff_cold, and sharp edges would raise the pump term by 11 to 13% (an offline calculation on the runs' pump spectra and pfd transients). The pfd term rises by 36 to 44% with the dn output counted.

The jitter row (at most 15 ps) and the stretch row (at most 11 ps) are met at every corner. The loop-filter resistor exceeds its allowance at tt and ss_hot, the regulator at ss_hot and the pump at ss_hot, so the total at ss_hot exceeds the 6.4 ps of the allowances.

The extra runs cost little. With the device spectra the ring's point deck at ss_hot took 1.66 s of CPU against 0.80 s, and the probe that lists the devices 0.44 s. The pump deck, now swept to 100 GHz, took 0.86 s at each code against 0.84 s at 1 GHz, and runs at 6 to 8 codes where one ran before. The pfd's dn output adds a 12.1 s transient and a 0.3 s noise run. Together that is about 20 s of CPU more per model bench at these corners. A corner whose rows at N = 20 use two bands would add a second ring, regulator and lvlshift set, which is most of the budget's CPU time (171 s at ss_hot in the earlier run).

The plots in doc/plots/phase_noise_CORNER.png show the spectra of the worst pair by source and are drawn by `build/venv/bin/python benches/noise/plot.py` from the phase_noise.csv of each run above.

## Limits of the estimate

- A frozen output node integrates noise over its own time constant rather than over the edge, which lasts a few tens of picoseconds. We expect this to make the edge terms, the flicker part in particular, pessimistic.
- Only the rising edge at VDD/2 is used, and the next stage's threshold differs somewhat from VDD/2.
- The ring's three nodes are taken to be alike, although lvlshift loads only p0 and p1. Noise of the band decoder's supply filter is not included.
- The pump's noise between reset pulses (off-state leakage) is left out.
- In the lvlshift run the latch partner x is held, which leaves out the noise that reaches y through the weak latch.
- The ring sensitivity is taken with 2 fC kicks. A one-off run outside CI at tt (model.noise.ring_sensitivity on the tt run's parameters, band 4, with 1 fC and with 4 fC, in build/scratch/noise/linearity.tt) gave the same rms sensitivity within 1% and means of -38.4 and -39.2 fs/fC against -38.2 at 2 fC, so the kicks are small enough.
- The loop transfers use the averaged pump, with the pfd and divider delay as a pure delay.
- A row at another N is combined with the ring, regulator and lvlshift noise of the bands at N = 20, because the ring of that row runs at another frequency. Only its loop is its own.
- Within one device the noise generators are taken together, so the flicker of a device's channel and of its other generators counts as one source. Across devices they add in power.
- The pump's gate is a trapezoid with the pfd's edges. The pump spectrum rises above 1 GHz (at tt from 3.5 pA/√Hz at 1 GHz to 12.8 pA/√Hz at 100 GHz), so the gated sum depends on that edge time, and sharper edges would raise the pump term.

## Tests

tests/test_noise.py checks the loop transfers against closed forms (in-band pump noise gives T/Icp, resistor and rail noise out of band are integrated by the ring, H and 1/(1 + L) add to one), the integral of flat and 1/f spectra, the single-sideband level, 4kT/R at two temperatures, and the ring's density for white and flicker noise. Every comparison of a small value sets abs=0, because pytest.approx otherwise passes anything within 1e-12.

- Pump: a white spectrum keeps the gate's mean square, slow noise scales with d², a dip above the band does not set the level, and a sweep too short for the harmonics fails.
- Ring: a constant and a sinusoidal sensitivity (which catch a factor of 2 and an unsquared sensitivity), two devices of opposite sensitivity that add in power where one source would cancel, and the removal of the white level from the flicker coefficient under a high floor. The device totals are told from their generators in an ngspice listing, and device spectra that do not add up to the total fail.
- Operating points: the pairing of rows and bands, the gain carried to 1.0 GHz with the row's own code, and the worst pair kept with unequal values in both orders.
- Spectra: every source term from set responses, with both pfd outputs and both lvlshift paths.
- The recovery of kick shifts of both signs under a drifting period and the picking of the slowest edge in both orders. A lost edge, an unknown device in the netlist, a missing or garbled spectrum and a spectrum that does not cover the band must fail.

tests/test_edge_noise.py holds the tests of the edge method itself.

## Schematic and extraction

The budget takes div2's edge slope, lvlshift's edge, and the ring's impulse sensitivity and device noise from whatever netlist the corner gives it, so in sign-off they come from the merged extraction of the drawn block (doc/extraction.md). The table holds the model bench of `.ci/run` on a clean clone of cb462b9 (extracted) against `signoff sim signoff/coreclock.toml model --corner CORNER --schematic` on the same circuits (schematic), and the same pair for the ripple bench. Both are estimates from simulated sensitivities and device noise. These runs predate the corrections of the budget described above (every lock row, flicker per device, the aliased pump sum and both pfd outputs), so they compare the two netlists and not the present figures.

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
