# Extraction of the drawn oscillator

The ring with its band bank and decoder, lvlshift and div2 are drawn by layout/ring.py, layout/lvlshift.py and layout/div2.py (doc/ring_layout.md, doc/lvlshift-layout.md, doc/div2-layout.md). `make extracted` builds the GDS, has Magic extract it through `signoff extract` (capacitance only), and merges the parallel fingers of each device with tools/merge_fingers.py into build/merged/, which signoff/oscillator.toml names as the cells' extracted netlists. The signoff run then checks that these netlists match the schematics and carry Magic's capacitance.

| cell | area (um²) | wiring (fF) | devices, Magic | devices, merged |
|---|---|---|---|---|
| ring | 17368 | 648.6 | 401 | 85 |
| lvlshift | 29909 | 2962 | 853 | 37 |
| div2 | 57.3 | 9.3 | 16 | 14 |

Areas are from `signoff run signoff/oscillator.toml`, wiring from the cells' own runs of the pex check.

## Why the fingers are merged

Magic writes one device a finger with its own junction areas. The kit's model (sg13g2_moslv_mod.lib) takes explicit areas without any adjustment for the finger count and leaves that to the extractor, and it applies some terms once per instance, such as its outer fringe capacitance, which is divided by ng. The same three-stage ring at tt, with the ring's devices, 150 fF on each node and a 0.85 V rail, ran at:

| devices | pre_layout | frequency (MHz) |
|---|---|---|
| one device of 60 and 40 fingers a stage | 0 | 1789.8 |
| 60 and 40 devices of one finger a stage, same areas | 0 | 1536.9 |
| one device of 60 and 40 fingers a stage | 1 | 1464.7 |
| 60 and 40 devices of one finger a stage | 1 | 1290.9 |

The schematic form is the first row with pre_layout = 1, which adds the model's own allowance for layout overlap. The merged extraction is the first row, with the drawn wiring in place of that allowance. Merging also keeps the simulations affordable: Magic's netlists add about 1150 devices to every deck that holds the oscillator, and the ring bench with Magic's lvlshift took about 22 minutes against about 4.5 with the merged one (ss_hot, `signoff sim` in scratch configurations).

We keep the per-finger result as the pessimistic bound. With Magic's ring netlist and the schematic lvlshift and div2, the ring bench gave coverage_high_mhz of 1776.1, 1413.9 and 2280.4 at tt, ss_hot and ff_cold, 0.911 to 0.926 of the schematic (doc/ring_layout.md).

## Frequency against the schematic

Ratio of the extracted to the schematic frequency at the top of the regulated rail (vctl 0.9 V), ring bench at 1.14 V. The schematic runs are from `.ci/run` on a clean clone of 020c9ec, the extracted ones from `signoff run signoff/coreclock.toml --only spec` in a working copy that listed the three layouts with their merged netlists. The table is printed by tools/extraction_ratio.py from the two runs' ring_sweep.dat files.

| corner | band 0 | band 1 | band 2 | band 3 | band 4 | band 5 | band 6 | band 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 1.031 | 1.036 | 1.042 | 1.050 | 1.059 | 1.069 | 1.080 | 1.091 |
| ss_hot | 1.027 | 1.031 | 1.037 | 1.044 | 1.053 | 1.063 | 1.074 | 1.081 |

At ff_cold the extracted ring bench stopped at the top of band 7 (doc/failures/lvlshift-drawn-ff-cold.md), so there is no row. The fast bands gain the most, because the schematic's pre-layout allowance scales with the large ring devices while the drawn bank adds its bottom-plate wiring to every node.

The oscillator bench (`signoff run signoff/oscillator.toml`, extracted) gives coverage_high_mhz = 2067.9 at tt and 1650.6 at ss_hot, both at 1.14 V, with div2 dividing by exactly two. At ff_cold it finds no div2 edges, for the same reason.

Those runs predate both the pre-layout allowance in the merged netlists and the redrawn lvlshift. With both, `signoff run signoff/oscillator.toml` gives coverage_high_mhz = 1683.8, 1350.0 and 2141.7 at tt, ss_hot and ff_cold, all at 1.14 V, and div2 divides at all three (doc/failures/lvlshift-drawn-ff-cold.md). The ratios above were not rerun.

## Not yet done

signoff/coreclock.toml still simulates the schematics of the three cells, ring and div2 with their estimated wire loads and lvlshift now without them, because the drawn lvlshift stopped the ring bench at ff_cold. The loop, model, noise budget and ripple figures are therefore all from the schematic, and the band-7 margin of the architecture has not been reset from the extraction.
