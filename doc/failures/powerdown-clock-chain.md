# Power-down: the level shifter and the clock chain stayed on

With pd the regulator is off and the rail falls to about 20 mV, so the ring stops with both lvlshift inputs low. The level shifter had no power-down of its own. Its self-biased first stages held a0 and a1 at their trip points, where both devices of each inverter conduct, and the weak x/y latch and the output stage followed at intermediate levels. This was most of the current. Its output clk also wandered through mid-supply, and a TSPC toggle flop whose clock sits there behaves as a three-stage ring. In a debug run at ff_cold, div2 produced bursts near 1.3 GHz while clk moved slowly, and divchain and the prescaler counted them.

The power-down bench feeds every block from its own 0 V source and prints each block's share (pd_BLOCK_ua). VDD ramps up over 100 ns, and the controls follow it through 1 kohm. Before the fix it gave these figures, on the schematic, from `signoff sim signoff/coreclock.toml powerdown --corner CORNER --out build/scratch/crossings/pd/powerdown.CORNER`.

| block | tt | ss_hot |
|---|---|---|
| lvlshift | 180.0 µA | 97.6 µA |
| outbuf | 15.9 µA | 7.7 µA |
| div2 | 7.1 µA | 4.6 µA |
| divchain | 7.0 µA | 4.2 µA |
| prescaler | 5.0 µA | 3.3 µA |
| whole IP | 215.4 µA | 119.0 µA |

## Fix

lvlshift and div2 now have an input en, which in pll is the bias and regulator enable (high = on).

- lvlshift: en low opens a PMOS header (80 µm) ahead of the 300 ohm supply filter, so vls decays and the decap's gate leakage no longer reaches vdd. An enable buffer on vls opens the feedback pairs and clamps a0 low and a1 high, which is the state the x/y latch holds (x low, y high), so out stays low while vls decays. A minimum NMOS driven from vdd then holds out at vss. Clamping both inputs low is avoided because it would force x and y low together against the latch.
- div2: with the clock stopped low, q was held by nothing. en low holds q high through a weak PMOS, so half rests high.

Each input clamp and the output hold have an always-off twin on the opposite node, so both sides stay equally loaded and the duty cycle is not skewed. In normal operation the feedback gates see vls and vss through the buffer, as before. The header adds about 35 ohm to the filter's 300 ohm, which is 6.8 mV at 200 µA in a DC run of the header alone at ss, 125 °C and 1.14 V (build/scratch/hdr/hdr.sp, plain ngspice).

We reached this in three steps, each run at tt, ss_hot and ff_cold with the command above and `--out build/scratch/pdN/powerdown.CORNER` (N = 1, 2) or `--out build/scratch/pd/powerdown.CORNER` for the final design.

| step | whole IP, tt / ss_hot / ff_cold | what remained |
|---|---|---|
| clamps and feedback switches, no header, div2 unchanged (pd1) | 66.5 / 13.3 / 188.4 µA | lvlshift 8.3 / 3.1 / 22.3 µA of decap gate leakage; div2 96 µA at ff_cold, with q undriven and half at 1.13 V |
| header added, div2 en (pd2) | 81.4 / 22.4 / 159.1 µA | clk lifted to 0.11 V at tt by the loads' gate leakage once vls had decayed |
| output hold added (pd, final) | 81.4 / 22.4 / 159.2 µA | divchain and outbuf, below |

The ff_cold run now reaches its end. The first step already did, so the earlier "timestep too small" stops followed from the x/y latch sitting near its metastable point while div2 toggled.

After the presets and vbg changes were merged, the bench was rerun at the three corners on that revision (`--out build/scratch/pdmain/powerdown.CORNER`) and gave 81.43, 22.43 and 159.16 µA, the same as the final step above.

## Normal operation

The ring and ripple benches were rerun at tt on the final design (schematic, `signoff sim signoff/coreclock.toml BENCH --corner tt --out build/scratch/after2/BENCH.tt`). The ring bench was also run on the design before the fix (`--out build/scratch/before/ring.tt`). The ripple figures before the fix are those of the committed ripple bench notes.

| figure, tt | before | after |
|---|---|---|
| coverage, slowest band at the lowest rail | 188.41 MHz | 188.42 MHz |
| coverage, fastest band at the highest rail | 1902.2 MHz | 1901.9 MHz |
| smallest band overlap | 82.79 % | 82.87 % |
| largest relative gain in the lock window | 3.449 /V | 3.435 /V |
| lvlshift duty cycle, worst | 47.76 % | 47.17 % |
| div2 divides at band 7 | 1 | 1 |
| largest move of one ring frequency (band 7, 0.80 V) | | −0.35 % |
| supply ripple, p-p (limit 12 ps) | 7.08 ps | 6.79 ps |
| lvlshift share of the ripple | 1.52 ps | 1.02 ps |

At ss_hot the ripple bench (`--corner ss_hot --out build/scratch/after2/ripple.ss_hot`) gives 6.28 ps p-p after the fix against 6.28 ps before, with an lvlshift share of 1.27 ps against 1.15 ps and edge_noise_rms_ps 0.13.

The ring frequencies move by 0.14 % on average, well inside a band step. The cause of this small move was not traced. The ripple shares carry about 0.4 ps rms of edge noise in this run (edge_noise_rms_ps 0.44), so the lower lvlshift share is within the method's scatter.

## Figures in power-down

Final design, schematic, `signoff sim signoff/coreclock.toml powerdown --corner CORNER --out build/scratch/pd/powerdown.CORNER`.

| block | tt | ss_hot | ff_cold |
|---|---|---|---|
| divchain | 70.7 µA | 16.9 µA | 130.8 µA |
| outbuf | 10.4 µA | 3.89 µA | 28.1 µA |
| regulator | 0.049 µA | 0.99 µA | 0.013 µA |
| cpump | 0.14 µA | 0.38 µA | 0.083 µA |
| ring (band decoder) | 0.080 µA | 0.034 µA | 0.21 µA |
| lvlshift | 0.003 µA | 0.031 µA | 0.001 µA |
| div2 | 0.0005 µA | 0.002 µA | 0.0008 µA |
| prescaler | 0.003 µA | 0.020 µA | 0.004 µA |
| bias, presets, refbuf, pfd, lockdet | under 0.011 µA each | under 0.06 µA each | under 0.008 µA each |
| whole IP | 81.4 µA | 22.4 µA | 159.2 µA |

clk rests within 3 µV of 0 V and half at vdd at every corner, and neither moves (pd_clk_swing_v and pd_half_swing_v under 10 nV).

## Crossings

The five crossings of doc/crossings.md were run on the final design with `signoff sim build/scratch/crossings/crossings.toml powerdown --corner CROSSING --out build/scratch/crossings/powerdown.CROSSING`. Every one but ss_cold reaches its end, with 150.2 µA at ff_hot_low, 217.6 µA at ff_hot_high, 22.4 µA at ss_hot_bcs and 159.0 µA at ff_cold_wcs, mostly divchain and outbuf. At 125 °C the regulator's pass device adds about 9 µA and lvlshift's header about 0.9 µA.

At ss_cold the run stops at 357.7 ns with "timestep too small" on vs_prescaler#branch, although no node moves over the last 20 ns and the prescaler's current is under 1 nA. The generated deck, run by hand with ngspice and `abstol=1e-11` added to the bench's .option line, reaches its end with 10.8 µA (divchain 9.6 µA, outbuf 1.2 µA, every other block under 0.02 µA). The bench itself was not changed, so ss_cold has no bench figure yet.

## Still open

- divchain: its three div23 cells are TSPC flops, and with a static clock some of their nodes are held by nothing. In a hand rerun of the tt deck with half high, q_stage2 and m_stage2 of the first cell sat near 0.59 V, q near 0.85 V, and q and modoutb of the third cell near 0.61 V. Each of these drives gates, so the cells conduct through mid-level inverters. Resting half low instead gave 47 µA at tt (pd1). div23 needs a power-down state of its own, for example en holding q and modoutb at a rail, the way div2 holds q. divchain and div23 were not changed here.
- outbuf: what remains is the gate leakage of its five decap NMOS (about 2 µA each at tt, 5.6 µA at ff_cold). outbuf must pass ref in power-down while bypass is set, so a header could only be opened while pd is set and bypass is clear.

## ff_cold before the fix

Before the fix the ff_cold transient stopped with "timestep too small", at 316.5 ns on node vdd with the 100 ns ramp. Each change below moved the failure but did not remove it, all on the schematic at ff_cold, started by ngspice on the signoff-generated deck.

| change | stops at |
|---|---|
| VDD as a step at t = 0 (the previous bench) | 753 ns, node refclk |
| VDD ramped over 100 ns through 0.1 ohm and 100 pF | 316.5 ns, node vdd |
| as above, rshunt = 1e12 | 344.7 ns, node vdd |
| as above, xmu = 0.4 | 111.0 ns, node vdd |
| as above, itl4 = 50 | 316.5 ns, node vdd |
| as above, itl4 = 200 and itl3 = 20 | 292.4 ns, node vdd |
| VDD ramped over 500 ns | 531.5 ns, node vdd |
| method = gear, as a check only | 134.6 ns, node vdd |
| step ceiling of 20 ps | about 6 times slower, stopped |

Because gear stopped as well, trap's ringing was not the cause. At the 316.5 ns stop the weak x/y latch of the level shifter was near its metastable point (y at 0.56 V) while div2 was toggling.
