# Drawn lvlshift stops at the top of band 7, ff_cold and 1.14 V

With the drawn ring, lvlshift and div2 simulated from their merged extraction, the ring bench (`signoff run signoff/coreclock.toml --only spec` with the three cells' layouts listed, in a working copy) stopped at ff_cold with "no clock edges through the regulator at vctl 0.9", and the oscillator bench (`signoff run signoff/oscillator.toml`) at ff_cold and 1.14 V found no div2 edges after 120 ns. Both run the fastest band at the top of the regulated rail. The oscillator bench also failed at the ss_cold crossing (1.14 V, −40 °C) and passed at ff_cold_wcs (1.26 V, −40 °C), so the shifter ran out of margin at the cold end at the low supply, whatever the process.

## Cause

A hand rerun of the oscillator deck at ff_cold showed the ring swinging fully on p0 (−0.05 to 0.95 V) while lvlshift's output only reached 0.55 V, so the latch no longer flipped. With the schematic lvlshift (no wire loads) the same deck ran and div2 divided, but clk peaked at only 1.04 V of the 1.14 V supply. We reran that deck with groups of lvlshift's extracted capacitors taken out:

| capacitors removed | clk peak (V) | div2 divides |
|---|---|---|
| none | 0.55 | no |
| on out and outb (29) | 0.72 | no |
| on x, y, n0 and n1 (39) | 1.04 | yes |
| on a0 and a1 (21) | 1.00 | yes |

The wiring of the latch nodes and of the coupled inputs each cost enough margin to stop the shifter. The extraction showed four layout causes:

- The MIMs had their bottom plate on a0 and a1.
- The halves were not mirrored (n0 2.2 fF against n1 3.9 fF, a0 to n0 0.23 fF against a1 to n1 0.64 fF).
- The static on and off tracks ran beside the fast nets on Metal2 at 0.5 um pitch (n1 to on 1.55 fF, x to on 0.79 fF).
- out and outb ran about 80 um to the right edge (11.5 and 9.8 fF).

The decap also reached vls through one 1 um Metal2 strap at its far edge.

## Fix

The layout was redrawn (doc/lvlshift-layout.md). The two halves are mirror images with the same track heights, the static nets rise on Metal3 to their own tracks above the vls rail, the output drivers sit next to the latch and leave at the bottom edge, and the MIMs have their bottom plate on p0 and p1. circuits/lvlshift.sp lists the top plate first to match (`xc0 a0 p0 cap_cmim`), and its estimated wire loads are gone. Seven Metal2 straps now cross the decap's vls bars. The sizes are unchanged.

n0 and n1 fell to 1.8 fF each, out and outb to 2.0 fF, and the couplings to on and off to 0.1 fF or less. a0 and a1 stayed at 4.3 to 4.5 fF, because the bottom plate had carried only about 0.4 fF of them.

## Results

All figures below come from the extracted layout (build/merged/, after `make extracted`) unless a line says otherwise.

The oscillator bench, with `taskset -c 0-2 signoff run -j 3 signoff/oscillator.toml` for the sign-off corners and `signoff sim build/scratch/osc.toml oscillator --corner X --out build/scratch/osc.X` for the crossings (a scratch copy of signoff/oscillator.toml with the crossings as corners, each at its own supply):

| corner | VDD (V) | coverage_high_mhz | div2 |
|---|---|---|---|
| tt | 1.14 | 1683.8 | divides |
| ss_hot | 1.14 | 1350.0 | divides |
| ff_cold | 1.14 | 2141.7 | divides |
| ss_cold | 1.14 | 1473.7 | divides |
| ff_hot_low | 1.14 | 1879.0 | divides |
| ff_hot_high | 1.26 | 1876.3 | divides |
| ss_hot_bcs | 1.14 | 1352.3 | divides |
| ff_cold_wcs | 1.26 | 2141.1 | divides |

Before the redraw the same bench gave 2067.9 MHz at tt and 1650.6 MHz at ss_hot. The drop came with the kit's pre-layout allowance, which the merged netlists have carried since then (doc/extraction.md), and not with the new layout. We put the previous layout's extraction (layout/lvlshift.py of a92c5b4, merged the same way) into the generated decks and reran them by hand:

| deck | previous layout | new layout |
|---|---|---|
| tt, 1.14 V | 1685.6 MHz, clk peak 1.02 V | 1683.8 MHz, clk peak 1.08 V |
| ff_cold, 1.14 V | fewer than eleven div2 edges after 120 ns | 2141.7 MHz, clk peak 1.07 V |
| ss_cold, 1.14 V | fewer than eleven div2 edges after 120 ns | 1473.7 MHz, clk peak 1.05 V |

So the redraw, not the allowance, cured the shifter.

The ring bench, with `signoff sim build/scratch/ring.toml ring --corner X --at vdd=1.14 --out build/scratch/ring.X` (a scratch copy of signoff/coreclock.toml with the three cells' layouts and extractions listed):

| corner | lvlshift_duty_worst_pct | where | duty at the lock points (%) | coverage_high_mhz | div2_ok |
|---|---|---|---|---|---|
| tt | 47.44 | band 7, vctl 0.9 | 49.7 to 50.5 | 1685.2 | 1 |
| ss_hot | 46.29 | band 0, vctl 0.65 | 49.0 to 50.1 | 1350.0 | 1 |
| ff_cold | 47.39 | band 7, vctl 0.9 | 50.7 to 51.1 | 2141.5 | 1 |

The duty at a lock point is read from ring_sweep.dat, between the two sweep points of the lock band around the lock rail. Before the redraw, and before the pre-layout allowance, the worst figure was 42.9% at tt and 44.2% at ss_hot.

Without its wire estimates, circuits/lvlshift.sp is also what signoff/coreclock.toml now simulates. Its ring bench on the schematics (`signoff sim signoff/coreclock.toml ring --corner tt --out build/scratch/ring_schematic.tt`, at 1.14 V) gives lvlshift_duty_worst_pct = 47.48, 50.4 to 50.7% at the lock points, coverage_high_mhz = 1904.8 and div2_ok = 1. The ring bench was not run on the schematics at ss_hot or ff_cold.

## Duty cycle after the supply settles

The ring bench reads each point over five cycles from the third clock edge after a fresh operating point, so within the first few nanoseconds. vls then has not yet settled, because its filter has a 75 ns time constant, and the inputs' self-bias has not settled either. We added a ten-cycle duty measure at four times to the oscillator decks that signoff generated, set the band inputs and vctl by hand for the points near 1 GHz, and reran them with ngspice:

| case | 5 ns | 30 ns | 60 ns | 120 ns |
|---|---|---|---|---|
| ff_cold, 1.14 V, band 7, vctl 0.9 (2142 MHz) | 45.4 | 44.3 | 43.3 | 41.6 |
| ss_cold, 1.14 V, band 7, vctl 0.9 (1474 MHz) | 44.3 | 42.5 | 40.4 | 35.4 |
| tt, 1.14 V, band 5, vctl 0.84 (1034 MHz) | 49.1 | 48.8 | 48.7 | 48.6 |
| ff_cold, 1.14 V, band 3, vctl 0.85 (1026 MHz) | 50.4 | 50.2 | 50.1 | 50.1 |
| ss_hot, 1.14 V, band 6, vctl 0.86 (1032 MHz) | 48.0 | 47.5 | 47.3 | 47.1 |
| ss_cold, 1.14 V, band 6, vctl 0.86 (1073 MHz) | 47.5 | 46.8 | 46.3 | 45.8 |

vls falls by 37 to 42 mV over that time at ss_cold. Near 1 GHz the settled duty stays inside 50 ±5% at the sign-off corners, but at the ss_cold crossing it is 0.8 points from the edge and still falling at 120 ns. At the top of band 7, above any lock point, it is well outside. The ring bench's figure does not show this.

Three changes were tried on the ff_cold deck at 1.14 V (band 7, vctl 0.9), each read at 120 ns over one cycle:

| change | duty (%) |
|---|---|
| none | 41.5 |
| 6 fF added from p0 to ground, to balance p1's TopMetal1 run | 41.7 |
| all of lvlshift's extracted wiring removed | 43.9 |
| latch at half width (PMOS 0.5 um, NMOS 0.25 um) | 44.1 |

The p1 run makes no difference here, and the wiring costs about 2.4 points. The shifter itself is slow there. At ss_cold the half-width latch gave 41.4% at the top of band 7 and 46.6% near 1.07 GHz (ten cycles at 120 ns), against 35.4% and 45.8%. We did not adopt it, because the shifter now divides at every corner with the sizes unchanged, and the latch's width was not checked against the schematic ring bench or power-down.

## First attempt

The first build of the redrawn cell failed DRC with 29 errors: Metal1 and Metal2 areas under the minimum at the Metal3 risers of the static nets (M1.d, M2.d), and Metal2 and Via2 spacing where a decap strap met a rail tab (M2.b, V2.b). Each riser now has a short Metal1 and Metal2 bar, and a strap that meets a tab merges with its pad and uses its vias.
