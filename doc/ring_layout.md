# Ring layout

The ring cell (circuits/ring.sp) is drawn as one block by layout/ring.py, which places the kit's PCells and wires them with gdstk. The GDS is built by `make build/gds/ring.gds` and is not committed.

## Floorplan

Each ring node has its own bank row of seven MIMs, smallest on the left, with the three rows stacked above the decoder. The stage that drives a node sits at the right end of that node's row, and the three ring outputs leave on a bus at the right edge.

- The top plates of a row are joined on TopMetal1 and dropped onto the stage's PMOS drain strap at its left end, so every MIM top plate is on the node.
- Each switch sits under the lower left corner of its own MIM's bottom plate, with its drain stacked straight up to Metal5. The sources go to a Metal1 ground bar under the row, which carries a substrate tap beside every switch.
- A stage is the 60-finger PMOS over the 40-finger NMOS on one shared poly gate bar. Even strips are sources and odd strips drains. The drains run on two Metal2 straps joined by four Metal3 jumpers. The rail and ground bars above and below the stage are described under Supply returns.
- Every stage sends its drain and its gate to the bus on two Metal2 stubs of the same length, which cross all three Metal3 tracks and land on their own. Every node therefore has the same wiring, with its row, its drop, its drain straps, the next stage's gate bar, two stubs and one full-height track.
- Grounded lines run on both sides of every bus track (Metal3) and every bank row (TopMetal1). Without them the middle row and the middle track coupled to both of the other nodes, while the outer pair did not couple at all (9.5 fF against 5.6 fF in the first extraction).
- The decoder is one row of minimum devices, with the PMOS in their own vdec well. Each terminal rises on Metal2 to a channel of Metal3 tracks, one a net, where nets that do not overlap share a track. t1 to t7 leave the channel on Metal4 lines in the gaps between the MIM columns, and each switch gate reaches its line on Metal2.
- The rppd is drawn as two straight halves of 95 µm in series below the decoder, and the 20/10 µm gate capacitor sits to the right of the decoder. LVS merges the two halves, so the schematic keeps one device of 190 µm.

circuits/ring.sp carries no estimated wire loads, because the extraction of the drawn cell replaces them.

## Supply returns

Each stage draws about 0.9 mA on average at band 7 in the resistance deck below, and several times that at its edges, so its supply returns are drawn as wide and short as the floorplan allows.

- The NMOS sources land on a 1 µm Metal1 bar under the stage. A 3.5 µm Metal4 rail over it runs onto the vss strap between the banks and the stages. The two are joined every 2.6 µm by a block of 2 x 2 cuts on each via level, and over the strap by a block of 4 x 2.
- The PMOS sources land on a 1 µm Metal1 bar above the stage, with a 1 µm Metal4 rail over it and the same 2 x 2 blocks every 2.4 µm. A 4 x 2 block of Via4 takes each Metal4 rail up to the rail strap.
- The rail strap is on Metal5, 4 µm wide, so that the ground rails pass under it on Metal4.
- Both supplies have a pin beside the stages, on the strap over the three stages' bars. The parent is to connect vss and rail there. The vss pin at the left edge serves the decoder and the banks.

Blocks of more than three rows and three columns need 0.29 µm between cuts (V1.b1 to V4.b1), so every block has two rows at the minimum spacing.

The first drawing joined each ground bar to the strap through two single-cut stacks from Metal1 to Metal4 (about 13.5 Ω at Magic's 9 Ω a cut). Its Metal4 rail stopped 3.5 µm short of the strap, because the rail strap was on Metal4 in between. The only vss pin was at the left edge, about 130 µm from the stages, and the rail pin was at the top of its 2 µm strap, 15 to 64 µm from the stages' rail bars.

The sign-off extraction (`make extracted`, signoff/oscillator.toml) is capacitance only, so none of this drop appears in the oscillator bench. The figures below come from a resistance extraction of the ring alone, run outside sign-off with `signoff extract` and a scratch configuration that sets parasitics = "rc" for ring. Its netlist (one device a finger, pre_layout = 0) ran in a transient at tt and 27 °C, at band 7, with the rail held at 0.90 V by an ideal source at the pin, VDD at 1.14 V and 5 fF on each node. The ring ran at 1274 MHz (first drawing) and 1353 to 1389 MHz (now) in this deck. Each figure is the voltage from the pin to a stage's sources, averaged over the stage's fingers, from 8 to 20 ns: its mean over time and its peak.

| stage | drawing, pin | vss mean (mV) | vss peak (mV) | rail mean (mV) | rail peak (mV) |
|---|---|---|---|---|---|
| 0 | first, pins at the edges | 21.2 | 56.7 | 6.7 | 15.6 |
| 1 | first, pins at the edges | 21.0 | 56.7 | 5.8 | 13.5 |
| 2 | first, pins at the edges | 20.7 | 56.0 | 4.1 | 10.0 |
| 0 | now, pins beside the stages | 2.0 | 10.6 | 2.9 | 10.8 |
| 1 | now, pins beside the stages | 1.1 | 6.3 | 2.5 | 9.0 |
| 2 | now, pins beside the stages | 1.9 | 10.5 | 3.0 | 10.9 |
| 0 | now, vss at the left-edge pin | 15.4 | 28.5 | 3.0 | 10.5 |
| 1 | now, vss at the left-edge pin | 15.2 | 27.3 | 2.3 | 8.8 |
| 2 | now, vss at the left-edge pin | 14.9 | 27.1 | 2.8 | 10.5 |

Magic puts the port of a net at one of its labels, the left-edge one when both vss pins are drawn. The rows to the pins beside the stages were therefore extracted from a scratch copy of the GDS without the left-edge vss label. The last three rows show that the path from the stages to the left edge, through the bank rows, is still weak, so the ring's ground must be connected at the pin beside the stages.

## Pins

| port | layer | place |
|---|---|---|
| p0, p1, p2 | Metal3 | bus tracks at the right edge |
| band0, band1, band2 | Metal3 | left edge, at the decoder |
| rail | Metal5 | strap beside the stages, over their three rail bars |
| vss | Metal4 | strap beside the stages, over their three ground rails |
| vss | Metal4 | strap at the left edge, for the decoder and the banks |
| vdd | Metal3 | strap along the bottom edge |

## Checks

From `signoff run -j 2 signoff/oscillator.toml`, with the capacitance-only extraction of `make extracted`:

| check | result |
|---|---|
| drc | no violation in the kit's deck (density and antenna rules not run) |
| lvs | 84 devices and 9 ports match |
| fault ring_switch_via | caught by LVS |
| ring.area_um2 | 17368 |
| ring.wiring_fF | 657.2 |

The first drawing gave 648.6 fF of wiring in a scratch configuration for this cell alone.

Capacitance of the main nets in build/extracted/ring.spice:

| net | total (fF) | to vss | to rail | to each other node |
|---|---|---|---|---|
| p0 | 83.7 | 41.3 | 20.8 | 5.8 |
| p1 | 84.2 | 41.1 | 21.6 | 5.8 |
| p2 | 83.8 | 41.3 | 21.6 | 5.8 |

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

The table above is from the first drawing. After the supply returns were reworked, the oscillator bench (`signoff run -j 2 signoff/oscillator.toml`, extracted, capacitance only, VDD 1.14 V) gives coverage_high_mhz of 1684.3 at tt and 1350.2 at ss_hot. The first drawing gives 1685.6 and 1351.2 in the same bench, run with `signoff sim` from a scratch copy of the configuration that names its GDS and merged netlist. At ff_cold the bench finds no div2 edges, because the drawn lvlshift stops there (doc/failures/lvlshift-drawn-ff-cold.md).
