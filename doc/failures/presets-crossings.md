# Presets: settling and off leakage at the crossings

Apart from the taps, which follow vbg (doc/failures/bias-vbg-crossings.md), the presets bench found two faults of its own at the crossings. Every figure comes from the presets bench on the schematic, run through a scratch configuration with `signoff sim build/scratch/crossings/crossings.toml presets --corner CROSSING`.

| crossing | slowest move to 0.1% | off leakage on c1, worst of 0.65 to 0.90 V |
|---|---|---|
| ss, -40 °C, 1.14 V, wcs | 473 ns | 7.3 nA |
| ff, 125 °C, 1.14 V, bcs | 164 ns | 6.1 nA |
| ff, 125 °C, 1.26 V, bcs | 325 ns | 6.9 nA |
| ss, 125 °C, 1.14 V, bcs | 155 ns | 0.18 nA |
| ff, -40 °C, 1.26 V, wcs | 473 ns | 0.008 nA |

The limits are 400 ns (20 reference cycles) and 0.5 nA.

## Settling

At ff with wcs passives the follower rings. A waveform of the same deck shows c1 swinging by about ±3 mV with a period near 50 ns, which decays over some 400 ns after each move. The loop has two high-impedance nodes, c1 and the gate pair gp/gn, and the gate pole sits below the loop's crossover. The OTA's bias comes from an rppd string, so wcs resistors lower its current and move the gate pole further down. At the slow and cold crossing the slow move is the step to the high tap, which asks for 1.07 V from 1.14 V, so that case belongs to vbg.

One attempt was run at ff with wcs passives. Doubling the tail of presets_ota (both amplifiers) gave 495 ns and moved the taps by up to 19%, because the PMOS loads were not scaled with it. A working fix needs the gate pole above the crossover, for example by a lower output resistance at gp/gn, and a check at all eight corners.

## Leakage

At ff and 125 °C the off leakage is 12 to 14 times the limit. By the leakage budget of the static phase error (1 nA / 8 µA × 20 ns = 2.5 ps) it adds about 15 ps at the lowest pump code. The source was not traced within this run. The 7.3 nA at the slow and cold crossing is unexpected at -40 °C and needs the same trace.

## Attempts

**Attempt 1. Cascoded ladder amplifier (adopted with the tolerance work).** The change made for the tap tolerance (doc/failures/presets-tolerance.md) also moved the settling, because part of the slow tail is the ladder, not the follower. A waveform of the ff_hot_high deck shows each tap move kick t89 by 1.5 to 2.5 mV (the charge of ref and the follower's input) and c1 overshoot by 10 mV, and both recover over about 300 ns. The cascodes of presets_amp sit on vbg, which is only 0.42 V at the fast and hot crossings, so the ladder loop recovers more slowly there.

**Attempt 2. Off leakage traced and mended (adopted).** An operating point of the off copy alone at ff_hot_low showed where the current goes. With en low, sp floated within 15 mV of vdd, because xpe (8 um) leaks more than xpo (2 um) below it. xpo then sat at a gate-source voltage near zero and carried 12 nA into c1, and the NMOS stack of xno and xne took 6 nA out. xpsoff now pulls sp to vss and xnsoff pulls sn to vdd while en is low, so both output devices sit at a gate-source voltage of -0.24 V or less, whichever terminal acts as source. The same operating point then gives 0.11 nA at 0.65 V.

The 7.3 nA at ss_cold is not a leakage. At -40 °C the off copy leaks under 1 pA at every point of an operating point, but the bench's sweep of vleak found one point (0.70 V in this run) where a floating node of the off copy (ref, with every tap switch open) jumps from 1.08 to 0.44 V, and that point carries 1.9 nA. A pull-down on ref (one minimum NMOS from enb) was tried to remove the floating node. It made tt read 2.2 nA instead of 0.012 nA, on the first point of the sweep, where the solver settles a handful of nodes of the off copy 50 to 60 uV outside the rails. An operating point at 0.9 V in the same deck reads -5.2 nA, and the sweep's own point at 0.9 V reads -2 pA, so the figure is at the solver's tolerance and not in the circuit. The pull-down also slowed the first move at tt from 558 to 626 ns. It was taken out.

Figures of the adopted circuit, each from `signoff sim CONFIG presets --corner CORNER` on the schematic:

| corner | taps (V) | slowest move to 0.1% | off leakage on c1 |
|---|---|---|---|
| tt | 0.762, 0.834, 0.905 | 127 ns | 0.0012 nA |
| ss_hot | 0.735, 0.804, 0.873 | 151 ns | 0.093 nA |
| ff_cold | 0.740, 0.809, 0.878 | 208 ns | 0.0020 nA |
| ss_cold | 0.916, 1.005, 1.084 | 476 ns | 1.9 nA (solver, see above) |
| ff_hot_low | 0.526, 0.575, 0.624 | 215 ns | 0.11 nA |
| ff_hot_high | 0.531, 0.580, 0.629 | 475 ns | 0.14 nA |
| ss_hot_bcs | 0.790, 0.864, 0.941 | 160 ns | 0.093 nA |
| ff_cold_wcs | 0.712, 0.778, 0.844 | 296 ns | 0.0020 nA |

The settling at ff_cold_wcs now meets 400 ns (296 ns, from 473 ns), and ff_cold moved from 317 to 208 ns. The fast and hot crossings moved the other way (ff_hot_low 164 to 215 ns, ff_hot_high 325 to 475 ns), and the first move at ff_hot_high takes 982 ns. The leakage meets 0.5 nA at every corner and crossing except the ss_cold reading, which is the solver's.

The pull devices raise the bias bench's disabled current (bias and presets with en low), because xpe and xne now hold the full supply. It reads 10.0, 123 and 2.6 nA at tt, ss_hot and ff_cold (9.1, 121 and 2.5 nA before), and 1124 and 1187 nA at ff_hot_low and ff_hot_high (980 and 1022 nA before), from `signoff sim CONFIG bias --corner CORNER`.

**Attempt 3. Decoupling capacitor on each tap (not adopted).** An 18 um by 18 um cap_cmim (about 0.5 pF) from each of t75, t82 and t89 to vss, to absorb the switch kick, put a pole inside the ladder loop, which then oscillated. The presets bench read taps of 0.661, 0.727 and 0.786 V at tt and 0.457, 0.634 and 0.483 V at ff_hot_high, with 200 to 228 uA drawn. It was taken out.

## Open

- Settling at ss_cold (476 ns) belongs to vbg, since the high tap asks for 1.08 V from 1.14 V.
- Settling at ff_hot_high (475 ns) is limited by the ladder's recovery from the switch kick at vbg = 0.42 V. A decoupling capacitor on the taps alone makes the ladder loop oscillate, so a fix needs the ladder loop compensated for that load, or a buffer between the taps and the switches.
- The leakage figure at ss_cold needs a bench that reads each point of the sweep from a settled solution. The bench was not changed here.
