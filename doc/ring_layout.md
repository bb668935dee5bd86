# Ring layout

The ring cell (circuits/ring.sp) is drawn as one block by layout/ring.py, which places the kit's PCells and wires them with gdstk. The GDS is built from the worktree root with

```
$PYTHON_EXE layout/ring.py build/gds/ring.gds
```

and is not committed.

## Floorplan

Each ring node has its own bank row of seven MIMs, smallest on the left, with the three rows stacked above the decoder. The stage that drives a node sits at the right end of that node's row, and the three ring outputs leave on a bus at the right edge.

- The top plates of a row are joined on TopMetal1 and dropped onto the stage's PMOS drain strap at its left end, so every MIM top plate is on the node.
- Each switch sits under the lower left corner of its own MIM's bottom plate, with its drain stacked straight up to Metal5. The sources go to a Metal1 ground bar under the row, which carries a substrate tap beside every switch.
- A stage is the 60-finger PMOS over the 40-finger NMOS on one shared poly gate bar. Even strips are sources and odd strips drains. The drains run on two Metal2 straps joined by four Metal3 jumpers, and the rail and ground bars above and below the stage each carry a Metal4 strap with a via stack every few microns.
- Every stage sends its drain and its gate to the bus on two Metal2 stubs of the same length, which cross all three Metal3 tracks and land on their own. Every node therefore has the same wiring, with its row, its drop, its drain straps, the next stage's gate bar, two stubs and one full-height track.
- Grounded lines run on both sides of every bus track (Metal3) and every bank row (TopMetal1). Without them the middle row and the middle track coupled to both of the other nodes, while the outer pair did not couple at all (9.5 fF against 5.6 fF in the first extraction).
- The decoder is one row of minimum devices, with the PMOS in their own vdec well. Each terminal rises on Metal2 to a channel of Metal3 tracks, one a net, where nets that do not overlap share a track. t1 to t7 leave the channel on Metal4 lines in the gaps between the MIM columns, and each switch gate reaches its line on Metal2.
- The rppd is drawn as two straight halves of 95 µm in series below the decoder, and the 20/10 µm gate capacitor sits to the right of the decoder. LVS merges the two halves, so the schematic keeps one device of 190 µm.

The drawn block carries its own wiring, so the estimated wire loads (cw_*) of circuits/ring.sp are left out of the netlist that LVS compares (build/lvs/ring.sp, made by `make extracted`). Nothing else in the circuit changed.

## Pins

| port | layer | place |
|---|---|---|
| p0, p1, p2 | Metal3 | bus tracks at the right edge |
| band0, band1, band2 | Metal3 | left edge, at the decoder |
| rail | Metal4 | strap between the banks and the stages |
| vss | Metal4 | strap at the left edge, joined to a second one between the banks and the stages |
| vdd | Metal3 | strap along the bottom edge |

## Checks

From `signoff run build/scratch/ring/ring.toml --only drc,lvs,pex` and `signoff extract build/scratch/ring/ring.toml ring`, with a scratch configuration of kind analog for this cell alone and capacitance-only extraction:

| check | result |
|---|---|
| drc | no violation in the kit's deck (density and antenna rules not run) |
| lvs | 84 devices and 9 ports match |
| ring.area_um2 | 17368 |
| ring.wiring_fF | 648.6 |

Capacitance of the main nets in build/extracted/ring.spice:

| net | total (fF) | to vss | to rail | to each other node |
|---|---|---|---|---|
| p0 | 83.4 | 41.3 | 20.5 | 5.8 |
| p1 | 83.4 | 41.2 | 20.8 | 5.8 |
| p2 | 83.0 | 41.4 | 20.7 | 5.8 |

The bottom plates carry 5.0 fF (m0_1) to 9.6 fF (m0_7), against the 0.4 fF that the schematic estimated. At band 7 every switch is off, so each MIM hangs on its node through this capacitance and the drain junction, which adds roughly 40 fF to each node on top of the figures above. This is why the fastest bands lose the most. The thermometer lines carry 23 to 29 fF and vdec 66 fF.

## Frequency

The ring testbench (benches/ring.sp) was run with `signoff sim CONFIG ring --corner CORNER`. CONFIG is a scratch models configuration made from signoff/coreclock.toml and the three locked corners. It lists the drawn layout for ring, so ring is simulated from its extracted netlist while regulator, lvlshift, div2 and outbuf stay schematic. The schematic figures come from the same configuration without the layout. Each corner runs at its own VDD (1.2 V at tt, 1.14 V at ss_hot, 1.26 V at ff_cold), and coverage_high and the band frequencies are taken on the highest rail that the regulator delivers there (rail_high_v, 0.90 to 0.91 V). The coverage rows of the specification are held at VDD 1.14 V, so tt and ff_cold were also run with VDD set to 1.14 V in two further scratch corners.

| corner | source | coverage_high_mhz | band 7 at 0.90 V | band 0 at 0.90 V | coverage_low_mhz | band_overlap_pct |
|---|---|---|---|---|---|---|
| ss_hot | schematic | 1528.7 | 1524.8 | 364.7 | 150.2 | 78.5 |
| ss_hot | drawn | 1413.9 | 1408.0 | 359.7 | 147.8 | 81.0 |
| tt | schematic | 1948.6 | 1935.7 | 494.2 | 189.1 | 82.2 |
| tt | drawn | 1776.1 | 1762.3 | 485.2 | 185.1 | 84.7 |
| ff_cold | schematic | 2463.8 | 2445.0 | 707.1 | 274.4 | 84.4 |
| ff_cold | drawn | 2280.4 | 2261.8 | 696.0 | 269.1 | 86.3 |
| tt at 1.14 V | schematic | 1950.5 | 1934.2 | 498.6 | 189.5 | 82.3 |
| tt at 1.14 V | drawn | 1777.8 | 1761.6 | 489.4 | 185.5 | 84.8 |
| ff_cold at 1.14 V | schematic | 2463.3 | 2434.4 | 716.7 | 275.2 | 84.6 |
| ff_cold at 1.14 V | drawn | 2278.3 | 2252.3 | 704.8 | 269.9 | 86.5 |

The drawn ring runs at 0.911 (tt) to 0.926 (ff_cold) of the schematic in coverage_high, and at 0.98 to 0.99 in band 0. At tt, ss_hot and ff_cold the other figures checked (rail_high_v, div2_ok, lvlshift_duty_worst_pct and the ring's gain) stay within 6% of the schematic. coverage_high stays above its 1000 MHz minimum at every corner. The first drawing, without the grounded lines, gave 1423.7 MHz at ss_hot (0.931), so the shielding costs about 0.7% at the top.
