# Power-down: the level shifter and the clock chain stay on

With pd the regulator is off and the rail falls to about 20 mV, so the ring stops with both lvlshift inputs low. The level shifter has no power-down of its own. Its self-biased first stages hold a0 and a1 at their trip points, where both devices of each inverter conduct, and the weak x/y latch and the output stage follow at intermediate levels. This is most of the current. Its output clk also wanders through mid-supply, and a TSPC toggle flop whose clock sits there behaves as a three-stage ring. In a debug run at ff_cold, div2 produced bursts near 1.3 GHz while clk moved slowly, and divchain and the prescaler counted them.

The power-down bench now feeds every block from its own 0 V source and prints each block's share (pd_BLOCK_ua). VDD ramps up over 100 ns, and the controls follow it through 1 kohm.

| block | tt | ss_hot |
|---|---|---|
| lvlshift | 180.0 µA | 97.6 µA |
| outbuf | 15.9 µA | 7.7 µA |
| div2 | 7.1 µA | 4.6 µA |
| divchain | 7.0 µA | 4.2 µA |
| prescaler | 5.0 µA | 3.3 µA |
| regulator | 0.05 µA | 0.99 µA |
| cpump | 0.14 µA | 0.38 µA |
| pfd | 0.13 µA | 0.07 µA |
| ring (band decoder) | 0.08 µA | 0.03 µA |
| bias, presets, refbuf, lockdet | under 0.06 µA each | under 0.06 µA each |
| whole IP | 215.4 µA | 119.0 µA |

These come from `signoff sim signoff/coreclock.toml powerdown --corner CORNER --out build/scratch/crossings/pd/powerdown.CORNER`, on the schematic, before the clk and half swing figures were added to the deck. The ring's band decoder draws only leakage, so it needs no power-down.

## What a power-down of the chain needs

- lvlshift needs a pd input at vdd level. It must clamp a0 and a1 to vss and open the feedback pairs, or cut vls with a header, and it must hold out low. A header sits in series with the 300 ohm supply filter, so its drop enters the supply-ripple path.
- With out held low, div2, divchain and the prescaler see a static clock. Their dynamic nodes are then held by leakage only, so each TSPC stage also needs a pd pull-down (or a supply cut) on one dynamic node to reach a defined state.
- outbuf sees the same static clock. Its draw is expected to fall to leakage once clk is low, but this was not simulated.

None of these blocks was changed here.

## ff_cold does not run

At ff_cold the transient still stops with "timestep too small", at 316.5 ns on node vdd with the 100 ns ramp. Each change below moved the failure but did not remove it, all on the schematic at ff_cold, started by ngspice on the signoff-generated deck.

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

Because gear stops as well, trap's ringing is not the cause. At the 316.5 ns stop the weak x/y latch of the level shifter was near its metastable point (y at 0.56 V) while div2 was toggling. A bench cannot make this state go away without changing lvlshift, so ff_cold keeps no power-down figure until lvlshift has a power-down.
