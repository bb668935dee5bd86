# Edge timing noise

The timing noise of an edge-driven block is taken at the threshold crossing of its output, where a voltage error turns into a time error through the slope of the edge. We follow Terrovitis, "Simulating the Phase Noise Contribution of the Divider in a Phase Lock Loop": the timing-noise density is S_t = S_v/λ² (equations 1 and 2), the white part is folded by the ratio of the division that follows (equations 4 and 9), and the flicker part is left unaliased (equation 7). ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from device noise at a frozen bias.

The code is in coreclock/edge_noise.py and the bench is benches/edge_noise.py.

## Method

For each block we run a transient with real edges and the real load, then freeze the circuit at one output crossing and run .noise there.

- The transient uses a 1 ps maximum step. The output crosses VDD/2 on its rising edge, because that is the edge the next stage acts on. λ is the derivative at the crossing of a quadratic through the two samples on either side.
- We measure three settled edges and keep the one with the smallest slope. The bench also checks that the edges are one output period apart, so a divider that stops dividing fails the run.
- Every net of the bench is held at its value at the crossing instant by a DC source behind a 1 GH inductor. The inductor sets the operating point and is open at every frequency of the sweep. The dynamic nodes of the TSPC stage are held the same way. The input source sits at its value at that instant.
- The 50 Ω source resistor is marked noiseless, because the reference source is budgeted apart.
- .noise runs at the output from 1 kHz to 1 THz, 20 points a decade, with the sparse solver. The bench checks that the operating point put the output at VDD/2 within 1 mV and that the spectrum integrates to ngspice's own onoise_total within 5%.

S_v is fitted to A + B/f from 10 kHz to 25 MHz, with each point weighted by its own level. A fit that misses any point by more than 25% fails.

Equation 1 takes the voltage sampled once per edge, while .noise gives a continuous spectrum. We therefore fold everything above half the block's own edge rate onto the baseband, which is equation 4 with every alias. The white level becomes A plus 2/f_e times the noise power above f_e/2. This raises the white level by about 110 times over the spot density A for refbuf (50 MHz edges) and by about 9 times for div2 (500 MHz edges). The flicker part B/f is not aliased.

After division by the ratio K that follows the block, the white level is K times larger and the flicker part is unchanged. The in-band phase noise at the output is (2π f_out)² S_t by equations 5 and 6, which is N² times the phase noise at the reference. We quote the single-sideband level, half of the one-sided phase spectrum. The rms jitter is the closed-form integral of S_t = W + B/f from 10 kHz to 25 MHz.

| block | edge of interest | edge rate | load | later division K |
|---|---|---|---|---|
| refbuf | out rising, 0.6 V | 50 MHz | 15 fF, 50 Ω source with 100 ps edges | 1 (drives the PFD) |
| div2 | out rising, 0.6 V | 500 MHz | 10 fF, 1.0 GHz clock from 50 Ω with 50 ps edges | 10 (divchain at P = 10, N = 20) |

## Results

Run: `python3 benches/edge_noise.py`, schematic, tt, VDD 1.2 V, 27 °C. All figures except the slope are estimates. Timing densities are one-sided, at the reference rate after folding. Phase noise is referred to a 1.0 GHz output at N = 20.

| figure | refbuf | div2 |
|---|---|---|
| slope at VDD/2 (V/ns) | 26.7 | 23.1 |
| white timing noise (zs²/Hz) | 1.84e8 | 4.41e8 |
| flicker timing noise at 1 MHz (zs²/Hz) | 1.37e8 | 3.66e8 |
| rms jitter, 10 kHz to 25 MHz (fs) | 75 | 118 |
| phase noise at 1 MHz offset (dBc/Hz) | −142 | −138 |

Both are well inside the architecture's allowances of 0.7 ps for refbuf with the PFD and 0.7 ps for div2 with divchain. The jitter figures are in-band and not yet shaped by the loop, so they overstate what reaches the output above the loop bandwidth.

## Limits of the estimate

- A frozen output node integrates noise over its own time constant (output resistance times load) rather than over the edge, which lasts only a few tens of picoseconds. We expect this to make the flicker part in particular pessimistic.
- Only the rising edge at VDD/2 is used. The next stage's real switching threshold differs somewhat from VDD/2.
- Only tt at 1.2 V has been run. The other corners and the extracted slope of the drawn div2 are not yet in.
- PFD, divchain, pump, loop resistor, regulator and ring terms are not yet covered. They come later, through the loop model's transfer functions.

## Tests

tests/test_edge_noise.py checks the slope on ramps of known dV/dt in both directions, a swapped edge, the folding of a white-plus-flicker spectrum at a level that catches a factor of 2 or an inverted ratio, the aliasing of a single-pole spectrum against its closed form, and a 1 kΩ, 1 pF network run in ngspice against 4kTR and kT/C. A garbled netlist, a garbled or truncated wrdata file and a missing file must fail. tests/test_worst.py checks the worst-case picker with unequal values in both orders for max, min and magnitude. The test inputs are in tests/cases/.
