# lvlshift layout

layout/lvlshift.py draws lvlshift from the kit's PCells and wires it with gdstk. It is built from the project root with `$PYTHON_EXE layout/lvlshift.py build/gds/lvlshift.gds`, and the GDS is not committed.

The cell is 113 um wide and 265 um tall. Nearly all of it is the decap (xcls1 to xcls4), which is 40 rows of one 20-finger NMOS (5 um by 5 um fingers), so 800 fingers in all. The rows alternate around their gaps. A vss gap carries a substrate tap under a Metal1 bar that collects the sources and drains, and a vls gap carries the poly bar that joins the gates, contacted along its length. A Metal2 strap on the left joins the vss bars and one on the right joins the vls bars.

The logic sits in one strip along the bottom, in signal order from the left: the a0 clamp, feedback pair and inverter, the x side of the latch and the outb driver, the y side and the out driver, the a1 stage, the output holds and the enable inverters. The cut inverter and the header follow in their own n-well on vdd, then the rppd resistor. Every other PMOS is in the n-well on vls, and each well has its own tap row under its rail. NMOS and PMOS face each other across a 1.4 um gap. Shared gates are joined in poly across it and shared drains in Metal1. Each net has one Metal2 level over the devices. The two MIM capacitors sit over their input stages, with the top plates brought in from the left edge on TopMetal1.

## Ports

| port | edge | layer |
|---|---|---|
| p0, p1 | left | Metal3, from the top plates of xc0 and xc1 |
| out, outb, en | right | Metal2, at the outer levels of the strip with en between them |
| vss | strap along the bottom | Metal3, over the substrate tap row |
| vdd | strap across the cell | Metal3, over the header's rail |
| rail | strap across the cell | Metal3 |

rail is not connected to any device, as in the schematic, where the shifter runs from vdd through the header and its RC filter. The strap lets the rail pass through from the ring.

## Checks

In a scratch analog configuration with the three sign-off corners, `taskset -c 2-7 signoff run CONFIG --only drc,lvs,pex` gives zero DRC errors in the kit's deck and an LVS match ("40 devices and 8 ports match"). It reports lvlshift.area_um2 = 29909 and lvlshift.wiring_fF = 2962. Extraction is capacitance only.

| net | extracted (fF) | schematic estimate (fF) |
|---|---|---|
| p0 | 1.4 | 2 |
| p1 | 3.8 | 2 |
| a0 | 4.5 | 0.4 |
| a1 | 5.2 | 0.4 |
| n0 | 2.2 | 0.6 |
| n1 | 3.9 | 0.6 |
| x | 3.5 | 1 |
| y | 3.7 | 1 |
| out | 11.5 | 1 |
| outb | 9.8 | 1 |
| cut | 9.1 | 5 |
| vls | 2878 | 20 |

Most of a0 and a1 is the bottom plate of the MIM. p1 runs about 25 um on TopMetal1 to its capacitor, which sits over the a1 stage so that a1 stays short. out and outb each run about 80 um to the right edge, because the decap sets the width. vls includes the decap's gate bars. The extracted netlist also holds a floating node for the body of the resistor, with 9 fF to its neighbours.

Note that the a0 to n0 coupling is Miller-multiplied by the first inverter, so the input gates take their poly contact on the source side and a0 does not run beside n0.

## Ring bench

The ring bench at ss_hot carries lvlshift and div2 as the ring's load. It was run from a scratch models configuration (signoff/coreclock.toml without its include, specification rows and faults, with the three sign-off corners and lvlshift's layout listed) by `taskset -c 2-7 signoff sim CONFIG ring --corner ss_hot --out DIR`, with `--schematic` for the two schematic runs. The extracted run needs patience = 2, because the decap extracts as 800 single-finger devices and the bench takes about 22 minutes.

| lvlshift | coverage_high_mhz | lvlshift_duty_worst_pct | duty at band 7, vctl 0.9 (%) | div2_ok |
|---|---|---|---|---|
| schematic with its wire estimates | 1528.7 | 46.04 (band 0) | 47.26 | 1 |
| schematic without them | 1532.9 | 46.07 (band 0) | 47.82 | 1 |
| extracted layout | 1527.5 | 45.65 (band 7) | 45.65 | 1 |

The layout costs 1.2 MHz of coverage and moves the worst duty cycle to the top of band 7, 0.35 points below the schematic's worst and 0.65 points inside the 50 ±5% budget of the architecture.
