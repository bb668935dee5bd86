# Extraction of the drawn oscillator

The ring with its band bank and decoder, lvlshift and div2 are drawn by layout/ring.py, layout/lvlshift.py and layout/div2.py (doc/ring_layout.md, doc/lvlshift-layout.md, doc/div2-layout.md). `make extracted` builds the GDS, has Magic extract it through `signoff extract` (capacitance only), and merges the parallel fingers of each device with tools/merge_fingers.py into build/merged/. signoff/oscillator.toml, signoff/coreclock.toml and signoff/cases.toml name these merged netlists as the cells' extracted netlists, so every bench that holds the oscillator simulates the drawn block. circuits/ring.sp, circuits/lvlshift.sp and circuits/div2.sp carry no wire estimates, and they are the schematics that LVS compares.

| cell | area (um²) | wiring (fF) | devices, Magic | devices, merged |
|---|---|---|---|---|
| ring | 17368 | 657.2 | 401 | 85 |
| lvlshift | 30130 | 3086.4 | 853 | 37 |
| div2 | 57.3 | 9.3 | 16 | 14 |

Areas and wiring are the lvs and pex figures of `signoff run signoff/oscillator.toml` on the present layouts (doc/ring_layout.md, doc/lvlshift-layout.md, doc/div2-layout.md).

## Merged fingers and the kit's layout allowance

Magic writes one device a finger, each with its own junction areas and pre_layout=0. tools/merge_fingers.py joins the fingers of each drawn device into one multi-finger device with the summed areas and writes pre_layout=1 on it.

- **pre_layout.** In the kit's model (sg13g2_moslv_parm.lib), pre_layout=0 shortens the capacitance length dlq by 20 nm for the NMOS and 30 nm for the PMOS, and the overlap length lov by 9 nm. That is the model's allowance for the gate-to-contact and gate-to-Metal1 capacitance, which it leaves to a post-layout extractor. Magic's capacitance-only extraction does not supply it, so the merged netlists keep the allowance and the drawn wiring is added on top.
- **Fingers.** The kit's model applies its outer fringe capacitance once an instance (cfrw = 2e-16/ng, times the width in um). One device of 40 fingers therefore carries a fortieth of the fringe that forty one-finger devices carry, and the schematic is written as multi-finger devices.

tests/test_device_capacitance.py measures one ring stage's NMOS (80 um, 40 fingers, off, drain at 0.6 V, tt) in the three forms, with the per-finger lines of tests/cases/ring_stage_fingers.spice taken from Magic's netlist:

| form | drain (fF) | gate to drain (fF) | junction (fF) |
|---|---|---|---|
| schematic, w=80u ng=40 | 44.52 | 29.73 | 14.79 |
| merged, pre_layout=1 | 44.52 | 29.73 | 14.79 |
| per finger, pre_layout=1 | 60.04 | 45.25 | 14.79 |
| merged, pre_layout=0 | 35.55 | 20.76 | 14.79 |
| per finger, pre_layout=0 (Magic's netlist) | 51.07 | 36.28 | 14.79 |

The junction capacitance is the same in every form, so the merged areas are right. The per-finger excess of 15.5 fF is the fringe term (40 × 0.4 fF against 0.4 fF). pre_layout=0 takes 9.0 fF from this device's drain side alone. With pre_layout=0 the drawn ring ran faster than its schematic (coverage_high_mhz 2067.9 at tt and 1650.6 at ss_hot in the oscillator bench), which no layout can do. With pre_layout=1 the same bench gives 1683.8 and 1350.0 MHz.

signoff's own extraction writes pre_layout=0 and signs off on it where no `extracted` netlist is given. That is listed in signoff/pending as extraction_pre_layout, and the merged netlists stand in for it.

Merging also keeps the simulations affordable: Magic's netlists add about 1150 devices to every deck that holds the oscillator, and the ring bench with Magic's lvlshift took about 22 minutes against about 4.5 with the merged one (ss_hot, `signoff sim` in scratch configurations).

## Frequency against the schematic

Ratio of the extracted to the schematic frequency at the top of the regulated rail (vctl 0.9 V), ring bench at 1.14 V. Both come from `signoff sim signoff/coreclock.toml ring --corner CORNER --at vdd=1.14`, with `--schematic` for the schematic runs, on the present layouts and circuits. tools/extraction_ratio.py prints the table from the two runs' ring_sweep.dat files.

| corner | band 0 | band 1 | band 2 | band 3 | band 4 | band 5 | band 6 | band 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.966 | 0.956 | 0.944 | 0.930 | 0.915 | 0.897 | 0.879 | 0.861 |
| ss_hot | 0.967 | 0.957 | 0.945 | 0.931 | 0.914 | 0.895 | 0.875 | 0.857 |
| ff_cold | 0.962 | 0.952 | 0.940 | 0.927 | 0.913 | 0.897 | 0.881 | 0.867 |

The fast bands lose the most, because their switched capacitance is small against the drain straps, the bus and the bottom-plate wiring that every node carries in every band.

| figure at 1.14 V | tt | ss_hot | ff_cold |
|---|---|---|---|
| coverage_high_mhz, schematic | 1954.0 | 1572.7 | 2465.2 |
| coverage_high_mhz, extracted | 1684.0 | 1348.9 | 2139.7 |
| coverage_low_mhz, schematic | 189.5 | 151.1 | 275.4 |
| coverage_low_mhz, extracted | 183.6 | 146.6 | 266.1 |
| band_overlap_pct, extracted | 85.2 | 81.4 | 86.8 |
| lock rail at the lowest lock point (V), extracted | 0.805 | 0.802 | 0.801 |
| relative gain, highest at a lock point (/V), extracted | 3.33 | 3.13 | 3.54 |
| lvlshift duty, worst over the sweep (%), extracted | 47.4 | 46.3 | 47.4 |

## Band-7 margin

The architecture asked for band 7 at the high preset to reach 1.25 GHz at ss_hot on the schematic, to leave room for an extraction that could slow the ring to 0.45 to 0.8 of it. The drawn ring runs at 0.857 of the schematic in band 7 at ss_hot, so the schematic needs only 1.0 / 0.857 = 1.17 GHz there. It gives 1572.7 MHz, and the extracted ring 1348.9 MHz, which is 35% above the top output frequency. That margin now covers the supply and the crossings rather than the extraction. The oscillator bench on the extraction gives 1352.3 MHz at ss_hot_bcs and 1473.7 MHz at ss_cold (doc/crossings.md).
