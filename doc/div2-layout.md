# div2 layout

div2 is drawn as one leaf cell of about 8.2 × 7.0 µm by layout/div2.py, which places the kit's KLayout PCells and wires them with gdstk. The GDS is built by `make build/gds/div2.gds` and is not committed.

## Floor plan

The NMOS row sits on the vss rail at the bottom and the PMOS row under the vdd rail at the top. A ptap1 row lies under the vss rail and an ntap1 row, 1 µm tall, under the vdd rail, so the wells and substrate are tied inside the cell. NMOS tops and PMOS bottoms face a channel of four Metal1 tracks. From the top they carry in, st1, q, and a shared low track with st2 on the left, en in the middle and outb on the right. The clock track is on top because the st2 and q tracks would otherwise run beside it for about 3 µm. Drains reach their track on Metal2 through a via on the drain strip, and gates reach theirs through a poly contact on the track.

The columns run from left to right in the order of the second stage (xp3 over xn3 and xn2), the first stage (xp2 and xp1 over xn1), the third stage (xp4 over xn4 and xn5), the hold device xpq and the two output inverters. Where a PMOS and an NMOS share a gate net they share one poly column through the channel. The series pairs xp1 and xp2, xn2 and xn3, and xn4 and xn5 share their middle diffusion, so s1, s2 and s3 have no wire. xpo and xno are drawn with two fingers each (2 × 1.5 µm and 2 × 0.75 µm), which LVS merges back into the schematic's single devices.

The circuit is unchanged. Its estimated wire loads (cw_*) are left out of the netlist that LVS compares (build/lvs/div2.sp, made by `make extracted`).

## Ports

| port | layer | place |
|---|---|---|
| in | Metal1 | left edge, on the in track |
| en | Metal2 | bottom edge, crossing the vss rail where the NMOS row has a gap |
| outb | Metal1 | right edge, on the low track |
| out | Metal2 | right edge |
| vdd | Metal1 | top rail |
| vss | Metal1 | bottom rail |

## Checks

The cell was checked in a scratch configuration of kind analog with the corners tt, ss_hot and ff_cold, by `signoff run CONFIG --only drc,lvs,pex` and `signoff extract CONFIG div2`.

| check | result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 14 devices and 6 ports match |
| div2.area_um2 | 57.257 |
| div2.wiring_fF | 9.313 |

## Net capacitance

Each figure is the sum of every extracted wiring capacitance on the net, to the supplies and to the other nets, from the extracted netlist. The estimates are the wire loads of the schematic in circuits/div2.sp.

| net | extracted (fF) | estimate (fF) | largest part |
|---|---|---|---|
| in | 1.45 | 1.0 | 0.39 to vss |
| st1 | 1.62 | 0.6 | 0.63 to st2 |
| st2 | 2.16 | 0.6 | 0.63 to st1 |
| q | 2.43 | 1.0 | 0.62 to vss |
| s1 | 0.40 | 0.2 | 0.18 to vdd |
| s2, s3 | 0.28 | 0.2 | |
| outb | 1.72 | 0.6 | 0.71 to out |
| out | 1.61 | 1.0 | 0.71 to outb |
| en | 0.68 | | 0.34 to vss |

The dynamic nodes carry 1 to 1.5 fF more than estimated, because each drain crosses the channel on Metal2, the st2 track passes the first stage and the q track passes the third stage and the hold device. With in on the low track beside st2, as first drawn, in had 1.86 fF and q 2.20 fF, and the speed figure below at ss_hot was the same.

## Division at the ring's fastest band

The ring bench was run with the extracted div2 and the schematic of every other block, through a scratch configuration of kind models with the three sign-off corners and a `[[cell]]` entry that gives div2's layout (`signoff sim CONFIG ring --corner CORNER`). Its divider check runs at band 7 with the regulator at the top of the control range, which is the highest input frequency of the sweep.

| corner | div2 input (MHz) | div_ratio | div2_ok |
|---|---|---|---|
| tt | 1900.5 | 1.00003 | 1 |
| ss_hot | 1529.7 | 1.00008 | 1 |
| ff_cold | 2407.9 | 1.00005 | 1 |

A div_ratio of 1 means that ten periods of div2's output span exactly twenty of its input.

## Speed margin

benches/div2_speed.sp drives div2 alone from a 50 Ω source with 50 ps edges, loads it as the ring bench does, and raises the clock from 1.5 GHz in 100 MHz steps. A step passes when ten periods of the output span exactly twenty of the input and the output reaches 10 % and 90 % of vdd. The highest step that passes is div2_fmax_mhz. It was run with the extracted div2 and with the schematic without its wire loads, in scratch configurations of kind models that list the bench (`signoff sim CONFIG div2_speed --corner CORNER`).

| corner | extracted (MHz) | schematic (MHz) | ring's fastest (MHz) |
|---|---|---|---|
| tt | 5600 | 5700 | 1900 |
| ss_hot | 3900 | 4000 | 1530 |
| ff_cold | 5900 or more | 5900 or more | 2408 |

The sweep stops at 5.9 GHz, where the edges leave the clock little flat top. The drawn wiring costs about 100 MHz, and the extracted div2 has at least 2.4 times the input frequency that the ring can reach at each corner.
