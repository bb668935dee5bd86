# lvlshift layout

layout/lvlshift.py draws lvlshift from the kit's PCells and wires it with gdstk. It is built by `make build/gds/lvlshift.gds`, and the GDS is not committed.

The cell is 113.5 um wide and 265 um tall. Nearly all of it is the decap (xcls1 to xcls4), which is 40 rows of one 20-finger NMOS (5 um by 5 um fingers), so 800 fingers in all. The logic sits in one strip along the bottom.

## Logic strip

The p1 half of the shifter is the mirror image of the p0 half about the middle of the latch. From the outside in, each half holds its input capacitor, the clamp and its dummy, the feedback pair, the first inverter, the second inverter, the output hold, the output driver and its side of the weak latch. So the two latch sides sit next to each other in the middle and the output drivers beside them. The enable buffer follows the p1 half in the same n-well on vls. The cut inverter and the header follow in their own n-well on vdd, then the rppd resistor.

NMOS and PMOS face each other across a 1.4 um gap. Shared gates are joined in poly across it and shared drains in Metal1. Each fast net has one Metal2 track over its devices, reached by Metal1 pins, and the track heights are the same in both halves:

| track | height (um) | nets |
|---|---|---|
| input | 7.2 | a0, a1 |
| first stage | 6.2 | n0, n1 |
| second stage | 5.2 | x, y |
| output | 2.2 | outb, out |

The latch's cross connections are the only fast wiring that is not mirrored. x reaches the gate on the p1 side at 6.2 um and y reaches the gate on the p0 side at 3.7 um, each over about 2 um, with a vss track at 4.45 um between them. The holds and clamps also differ between the halves, but only in their static gates.

The static nets (on, off, cut) rise from their gates and drains on Metal3 to three Metal2 tracks above the vls rail, at 9.5, 10.0 and 10.5 um. No fast net runs beside them.

## Input capacitors

Each MIM sits at the outer end of its half. The bottom plate (Metal5) is on the ring node and the top plate on the gate side, so that the bottom plate's substrate capacitance loads the ring rather than the coupled input. The top plate leaves on TopMetal1 to a via just clear of the bottom plate, then drops on Metal5 to the input track. p0 reaches its bottom plate on Metal5 from the left edge. p1 crosses the cell on TopMetal1 at 10.2 um, above the vls rail, and drops to its bottom plate on Metal5. This run is why p1 carries 6 fF more than p0.

## Decap

The rows alternate around their gaps. A vss gap carries a substrate tap under a Metal1 bar that collects the sources and drains, and a vls gap carries the poly bar that joins the gates, contacted along its length under a 0.4 um Metal1 bar. Seven 2 um Metal2 straps cross every vls bar, six over the decap at a 16 um pitch and one beyond its right edge, each with a row of six vias on every bar. The straps join the vls Metal3 strap through 4 × 2 via blocks, or through a rail tab's vias where one lies under them. So no point of a gate bar is more than 9 um of Metal1 from a strap. A Metal2 strap on the left joins the vss bars.

## Ports

| port | edge | layer |
|---|---|---|
| p0, p1 | left | Metal3, to the bottom plates of xc0 and xc1 |
| outb, out | bottom, under the output drivers | Metal2 |
| en | right | Metal2 |
| vss | strap along the bottom | Metal3, over the substrate tap row |
| vdd | strap across the cell | Metal3, over the header's rail |
| rail | strap across the cell | Metal3 |

rail is not connected to any device, as in the schematic, where the shifter runs from vdd through the header and its RC filter. The strap lets the rail pass through from the ring.

## Checks

`taskset -c 0-2 signoff run -j 3 signoff/oscillator.toml` gives zero DRC errors in the kit's deck and an LVS match for all three cells. It reports lvlshift.area_um2 = 30130 and lvlshift.wiring_fF = 3086.4. Extraction is capacitance only, so the decap straps show in the figures only as 128 fF more on vls.

The wiring of the signal nets is summed from build/merged/lvlshift.spice after `make extracted`. The previous layout (layout/lvlshift.py of a92c5b4) was extracted by `signoff extract` in a scratch configuration and merged by tools/merge_fingers.py in the same way.

| net | extracted (fF) | previous layout (fF) |
|---|---|---|
| p0 | 1.8 | 1.4 |
| p1 | 7.8 | 3.8 |
| a0 | 4.5 | 4.5 |
| a1 | 4.3 | 5.2 |
| n0 | 1.8 | 2.2 |
| n1 | 1.9 | 3.9 |
| x | 3.2 | 3.5 |
| y | 3.4 | 3.7 |
| outb | 2.0 | 9.8 |
| out | 2.0 | 11.5 |

| coupling | extracted (fF) | previous layout (fF) |
|---|---|---|
| a0 to n0, a1 to n1 | 0.26, 0.26 | 0.23, 0.64 |
| n0 to on, n1 to on | 0.03, 0.03 | 0.57, 1.55 |
| x to on, y to off | 0.00, 0.07 | 0.79, 0.42 |
| x to y | 0.44 | 0.53 |

The two halves now load their nets alike. Moving the bottom plate to the ring node added only 0.4 fF to p0, so the plate was not what loads a0 and a1. Of their 4.3 to 4.5 fF, 1.3 to 1.5 fF is to vls and as much to vss, and the longest piece of either net is its 9.3 um input track over the long feedback pair. The a0 to n0 coupling is Miller-multiplied by the first inverter, so the two tracks are 1 um apart and run side by side for only 1.1 um.

The results of the oscillator and ring benches on this extraction are in doc/failures/lvlshift-drawn-ff-cold.md.
