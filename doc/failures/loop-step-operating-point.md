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

## With the extracted oscillator

With ring, lvlshift and div2 simulated from their merged extraction, the same transistor run failed its operating point again at ff_cold (`signoff sim signoff/coreclock.toml loop --corner ff_cold`), with band 4 and a start at 0.790 V on vctrl. We reran its deck by hand, stopped after the first 200 ps:

| change to the failing deck | operating point |
|---|---|
| none | fails |
| lvlshift, ring or div2 back to its schematic, one at a time | fails |
| all three back to their schematics | fails |
| start at 0.75 V or 0.82 V on vctrl and the rail | converges |
| start at 0.86 V, or band 5 | fails |
| gminsteps and srcsteps of 100, itl1 = 1000, gmin = 1e-10, KLU, gear, noopiter | fails |
| rshunt = 1e11 or 1e10 | converges |

So the failure is not the extraction's, and it depends on the start voltages, as a nearly singular start would. With rshunt = 1e11 the operating point converges at every start tried (0.70 to 0.90 V, band 4 and 5, and with the three schematics).

Both loop decks now set rshunt = 1e11, 10 pA a volt at every node, about 8 pA on the filter, which moves C1 by 0.16 aC a reference cycle against the 0.15 to 0.27 fC of numerical charge that the run's tolerances leave.
