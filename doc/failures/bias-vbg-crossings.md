# Bias: vbg leaves its window at the process and temperature crossings

vbg is the gate-source voltage of xn1 scaled by R_b/R1. At tt, ss_hot and ff_cold it sits within 3% of 0.61 V, but only because the slow process and the hot end move the threshold in opposite directions, and the fast process and the cold end do the same. Where both move it the same way, nothing cancels. The threshold of xn1 then moves by about 80 mV, and vbg by about 28%.

| corner | vbg at 1.14 V | taps (V) | vbg move 1.14 to 1.26 V | off current |
|---|---|---|---|---|
| tt | 0.611 V | 0.760, 0.829, 0.898 | 0.49% | 9 nA |
| ss_hot | 0.591 V | 0.735, 0.802, 0.868 | 0.44% | 121 nA |
| ff_cold | 0.590 V | 0.738, 0.805, 0.872 | 0.49% | 2.5 nA |
| ss, -40 °C, 1.14 V, wcs | 0.740 V | 0.908, 0.991, 1.073 | 0.70% | 0.1 nA |
| ff, 125 °C, 1.14 V, bcs | 0.417 V | 0.529, 0.577, 0.625 | 1.37% | 980 nA |
| ff, 125 °C, 1.26 V, bcs | 0.418 V | 0.534, 0.582, 0.631 | 0.26% | 1022 nA |
| ss, 125 °C, 1.14 V, bcs | 0.637 V | 0.788, 0.860, 0.932 | 0.52% | 121 nA |
| ff, -40 °C, 1.26 V, wcs | 0.567 V | 0.710, 0.774, 0.839 | 0.48% | 2.5 nA |

The figures come from the bias bench on the schematic. The first three rows are `signoff sim signoff/coreclock.toml bias --corner CORNER`, and the crossings ran the same bench through a scratch configuration with `signoff sim build/scratch/crossings/crossings.toml bias --corner CROSSING`. Note that the two fast and hot rows run the same supply sweep, yet the 1.26 V point differs by 8 mV, so the sweep at 1.14 V starts found a second solution near 1.26 V.

The table was taken before the re-centring for the tap tolerance (doc/failures/presets-tolerance.md). After it, vbg at 1.14 V is 0.748 V at ss_cold, 0.419 V at ff_hot_low, 0.420 V at ff_hot_high, 0.641 V at ss_hot_bcs and 0.573 V at ff_cold_wcs, from the same bench and command.

The presets copy the same error onto c1. At the slow and cold crossing the high tap asks for 1.07 V from a 1.14 V supply, above the 0.90 V where the pump and the pass device keep their headroom. At the fast and hot crossings all three taps sit below the 0.65 V bottom of the control range, where the ring's gain is steepest.

The passive corner moves vbg as well. R_b/R1 is a ratio of rppd units, but the current through R1 is Vgs/R1, so a low R1 runs xn1 at a higher density and a higher Vgs (0.637 V at ss with bcs against 0.591 V with wcs).

## Attempts

Each attempt below was judged on hand-run ngspice decks on the kit's models (operating points, outside signoff) at tt, ss_hot and ff_cold, at ss_cold, ff_hot_low, ss_hot_bcs and ff_cold_wcs, and at tt at 1.14 and 1.26 V. ff_hot_high was left out because it differs from ff_hot_low only in VDD. None was built into circuits/bias.sp, so the bias cell keeps its threshold reference.

**Attempt 1. Gate-source voltage plus a PTAT term.** We swept the gate-source voltage of a device of xn1's size at 8 uA and the difference of two NMOS at 1 uA and 8:1 density (L = 2 um, weak inversion) at tt, ss and ff and at -40, 27 and 125 °C. The best weighted sum (1.08 times the first plus 3.0 times the second, fitted to a constant) still deviates by up to 12.3% (ss, 125 °C) and 11.2% (ff, -40 °C). The PTAT term cancels the temperature slope but not the process shift, and it breaks the pairing that holds ss_hot and ff_cold together today.

**Attempt 2. Difference of the PMOS and NMOS thresholds.** The kit's ss and ff corners move both device types the same way, so we tried vbg from the source-gate voltage of a mirror-sized PMOS (16 um / 4 um, 8 uA) less that of the NMOS above. The best weighted difference deviates by up to 9.2% over the same nine points. With a PTAT term added it reaches 4.7%, but the weights are about -6.4, +5.8 and -5.8, so every millivolt of device mismatch becomes about 6 mV on vbg (1%), and the figure is still twice the window. The NMOS and PMOS shifts of the kit's corners are not close enough to cancel (at 27 °C the difference is 0.2174 V at tt, 0.2227 V at ss and 0.2078 V at ff).

**Attempt 3. xn1 in strong inversion, near its zero temperature coefficient.** With xn1 at L = 4 um and W = 1.5 to 3 um, vbg stays within -14% to +5% of tt at the crossings, against -32% to +21% today. But Vgs1 rises to about 0.55 V, nd1 reaches 1.08 V, xp1 leaves saturation, and vbg then moves 13.6% from 1.14 to 1.26 V at tt. Raising R1 to 29 units brings nd1 down to 0.78 to 0.97 V, but it moves the reference back into weak inversion, and the spread over the sign-off corners grows to 15 to 23%.

## Attempt 4 (adopted)

The slow and cold lock point (doc/failures/lock-point-slow-cold.md) made the spread a fault of two rows, so the threshold difference was built after all, with its PMOS fed by 0.29 of the core current through 0.29 µm fingers and its NMOS follower at L = 4 µm. No weights multiply the two thresholds: the difference sits across R1 directly, and the ratio of xpx to the mirror diode scales it to vbg. vbg then spans 0.567 to 0.628 V over the sign-off corners and the crossings at their supplies, and the middle tap 0.759 to 0.843 V. The bias bench's figures are in that note.

## Open

The ±2% preset window is still missed: by 7.1% at ss_cold, and at the sign-off corners by 2.1% at tt, 3.9% at ss_hot and 3.4% at ff_cold, where the threshold reference, whose pairing of process and temperature cancelled there, kept them within 2.0%. A reference within ±2% over process and temperature needs a junction (a bandgap on a bipolar or diode device, which the block's device list does not allow today) or a trim of vbg at test. Each millivolt of offset between xpr and xn1 moves vbg by about 0.6%: 20 mismatch samples at tt give a sigma of 1.0% on vbg and 1.36% on the middle tap (doc/failures/lock-point-slow-cold.md).
