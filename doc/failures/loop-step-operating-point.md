# Loop bench: operating point of the transistor run at ff_cold

After the presets amplifier was cascoded and lvlshift and div2 gained their power-down inputs, the transistor run of the loop bench failed at ff_cold before its first time step: "Transient op failed, timestep too small", trouble with node ref_in (`signoff sim signoff/coreclock.toml loop --corner ff_cold`, schematic). The settling run and the fit run of the same bench passed.

We reran the generated deck by hand with one block at a time taken back to its earlier netlist, and with solver options.

| change to the failing deck | operating point |
|---|---|
| itl1 = 2000 | fails |
| bias as before | fails |
| lvlshift, div2 and pll as before | no result within the run's first minutes |
| presets as before | converges |
| presets amplifier as before, new off-state pulls kept | fails |
| new amplifier, off-state pulls removed | fails |
| new presets, a pull-down on the amplifier's mirror gate while off | fails |
| gmin steps and source steps of 50, itl1 = 1000 | fails |
| gmin = 1e-11 | fails |
| rshunt = 1e12 | converges |

No single part of the presets change is the cause, so we read the failure as the solver's. The presets are off during the run (pen low), and several of their nodes, like those of other blocks that are off, are held only by leakage, which gives the Newton iteration a nearly singular start.

## Fix

The transistor deck (and the whole-loop deck, which holds the same circuit) sets rshunt = 1e12. That adds 1 pA per volt at every node, which is far below every current that the loop bench measures. Block benches that measure leakage (presets, powerdown) do not set it.
