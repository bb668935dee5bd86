# Presets: taps outside ±2% at the ends of the supply range

The presets bench reads c1 at each tap after a 500 ns hold. At the sign-off corners at their own supplies the taps were inside ±2%, but the bench sets VDD from the corner, so tt never ran at 1.26 V and ff_cold never at 1.14 V. A scratch configuration with the three sign-off corners at both 1.14 and 1.26 V (same kit, [library] and benches, no rows, not committed) showed the miss. Every run below is `signoff sim CONFIG presets --corner CORNER` on the schematic, with CONFIG signoff/coreclock.toml for tt, ss_hot and ff_cold and the scratch configuration for the others.

| corner | VDD | taps before (V) | worst error before |
|---|---|---|---|
| tt | 1.14 V | 0.7610, 0.8296, 0.8985 | +1.47% |
| tt | 1.20 V | 0.7650, 0.8339, 0.9029 | +2.00% |
| tt | 1.26 V | 0.7685, 0.8378, 0.9070 | +2.47% |
| ss_hot | 1.14 V | 0.7398, 0.8065, 0.8735 | -1.86% |
| ff_cold | 1.26 V | 0.7430, 0.8099, 0.8769 | -1.47% |

An operating-point sweep of the same bias and presets cells at ff_cold and 1.14 V gave -2.39% (taps 0.7360, 0.8023, 0.8687 V). Such sweeps are hand-run ngspice decks on the kit's models, outside signoff, and served only to find the parts and the trims.

The window is 4% wide, and the errors spread over 4.9%. We split the spread into its parts:

- vbg itself moves 3.4% between tt and the two other corners, and another 0.5% over the supply range. Between tt at 1.26 V (0.6138 V) and ff_cold at 1.14 V (0.5902 V) it moves 4.0%.
- The ladder amplifier (xota1) had 8 to 12.7 mV of systematic offset. It grew by 2.4 mV from 1.14 to 1.26 V, because the drain of its output NMOS follows ga, and ga follows VDD. That added 0.4% to the supply move.
- 11, 12 and 13 thirteenths of 0.89 V are 0.753, 0.822 and 0.89 V, so the low tap sat 0.4% higher than the high tap.
- The follower (xota2) adds 4.3 to 6 mV, which moves by under 1 mV.

## Attempt 1 (adopted)

- xota1 is now presets_amp, a copy of presets_ota whose NMOS mirror is cascoded from vbg. Its offset is 1.5 to 2.6 mV and moves 0.5 mV over the supply range.
- The two ladder segments above t75 are 35.2 um long instead of 34 um, so the taps stand as 75, 82 and 89.
- xn1 is 6.6 um wide instead of 6.5 um, which puts ss_hot and ff_cold at 1.14 V at the same tap error.
- xpx is 16.28 um wide instead of 16.04 um, which centres the taps between tt at 1.26 V and ff_cold at 1.14 V.

| corner | VDD | taps (V) | worst error | slowest move to 0.1% |
|---|---|---|---|---|
| tt | 1.14 V | 0.75971, 0.83061, 0.90178 | +1.32% | 109 ns |
| tt | 1.20 V | 0.76245, 0.83357, 0.90470 | +1.66% | 127 ns |
| tt | 1.26 V | 0.76489, 0.83621, 0.90752 | +1.99% | 111 ns |
| ss_hot | 1.14 V | 0.73525, 0.80380, 0.87270 | -1.98% | 151 ns |
| ss_hot | 1.26 V | 0.74040, 0.80933, 0.87825 | -1.32% | 151 ns |
| ff_cold | 1.14 V | 0.73497, 0.80357, 0.87217 | -2.004% | 120 ns |
| ff_cold | 1.26 V | 0.73991, 0.80893, 0.87793 | -1.36% | 208 ns |

The bias bench gives vbg 0.6181, 0.5969 and 0.5976 V at tt, ss_hot and ff_cold (0.6124, 0.5926 and 0.5917 V before), Icp 3.94, 3.39 and 4.25 uA, start-up 261, 371 and 218 ns, and a supply move of 0.44 to 0.49%.

The worst error is now 2.004% against 2%. The spread is 3.99%, and vbg alone fills 3.93% of it, so no trim of xpx or of the ladder can give margin. A step of 0.005 um on xpx moves every tap by 0.03%.

## Attempt 2 (not adopted)

Longer mirror devices in the bias cell (xpd, xp1, xpx and xpc at L = 6 um, and widths scaled to match) cut the supply move of vbg to 0.39% and gave a spread of 3.94% in an operating-point sweep (±1.97% when centred). The start-up from en slowed from 262 to 582 ns at tt and from 369 to 817 ns at ss_hot, against the 48 reference cycles (960 ns) that the sequencer allows for bias, regulator and the middle preset together. At L = 8 um the start-up took 1028 ns at tt and 1441 ns at ss_hot. We kept L = 4 um.

A PMOS cascode under xpx with its gate at na, or at pg, did not help. With its gate at na the drain of xpx still follows VDD, so the supply move grew to 0.8%. With its gate at pg xpx leaves saturation, vbg falls by 10% and its spread over the sign-off corners grows to 5%. These three were operating-point sweeps only.

## Open

The row needs either a reference whose process spread is well under the 3.4% of the gate-source voltage of xn1, or a faster way to reject the supply than longer mirror devices.

With the threshold-difference reference of doc/failures/lock-point-slow-cold.md the presets bench gives +2.12%, −3.94% and +3.44% at tt, ss_hot and ff_cold at their own supplies, +2.68% at tt and 1.26 V and +2.33% at ff_cold and 1.14 V.
