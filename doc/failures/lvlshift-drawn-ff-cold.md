# Drawn lvlshift stops at the top of band 7, ff_cold and 1.14 V

With the drawn ring, lvlshift and div2 simulated from their merged extraction, the ring bench (`signoff run signoff/coreclock.toml --only spec` with the three cells' layouts listed, in a working copy) stopped at ff_cold with "no clock edges through the regulator at vctl 0.9", and the oscillator bench (`signoff run signoff/oscillator.toml`) at ff_cold and 1.14 V found no div2 edges after 120 ns. Both run the fastest band at the top of the regulated rail, where the drawn ring reaches about 2.6 GHz.

A hand rerun of the oscillator deck at that corner shows the ring swinging fully on p0 (−0.05 to 0.95 V) while lvlshift's output only reaches 0.55 V, so the latch no longer flips. With the schematic lvlshift (no wire loads) in place of the drawn one, the same deck runs and div2 divides, but clk peaks at only 1.04 V of the 1.14 V supply, so the shifter's own margin at that frequency is small and the drawn loads (a0 and a1 4.5 to 5.2 fF, x and y 3.5 to 3.7 fF, out and outb 10 to 11.5 fF against 0.4 to 1 fF estimated) use it up.

At tt and ss_hot the drawn block runs: coverage_high_mhz is 2067.9 and 1650.6 in the oscillator bench, and the ring bench gives 2068.1 and 1651.4 with div2_ok = 1. The worst lvlshift duty cycle in the ring bench is then 42.9% at tt and 44.2% at ss_hot, against 47.2% and 46.0% on the schematic.

The fix is in the circuit, because the shifter is at its limit even without wiring: a faster latch (larger cross-coupled pair or a lighter output stage, with the output inverters moved next to the latch so that out and outb leave the cell short), then a redrawn cell. Until then signoff/coreclock.toml keeps simulating the schematics with their wire estimates, and the oscillator row stays open at ff_cold.

At the crossings (oscillator bench, each at its own supply) the drawn block also fails at ss_cold (1.14 V, −40 °C) and passes at ff_cold_wcs (1.26 V, −40 °C) with 2635.4 MHz, so the shifter runs out of margin at the cold end at the low supply, whatever the process.

To find which loads matter, we reran the generated ff_cold deck by hand with groups of lvlshift's extracted capacitors taken out:

| capacitors removed | clk peak (V) | div2 divides |
|---|---|---|
| none | 0.55 | no |
| on out and outb (29) | 0.72 | no |
| on x, y, n0 and n1 (39) | 1.04 | yes |
| on a0 and a1 (21) | 1.00 | yes |

So the wiring of the latch nodes and of the coupled inputs each costs enough margin to stop the shifter, while the long output runs do not. This is a diagnosis, not a fix. The next attempt should shorten the x, y, n0 and n1 wiring and put the MIM's bottom plate on the ring side, or strengthen the second stage.
