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

The presets copy the same error onto c1. At the slow and cold crossing the high tap asks for 1.07 V from a 1.14 V supply, above the 0.90 V where the pump and the pass device keep their headroom. At the fast and hot crossings all three taps sit below the 0.65 V bottom of the control range, where the ring's gain is steepest.

The passive corner moves vbg as well. R_b/R1 is a ratio of rppd units, but the current through R1 is Vgs/R1, so a low R1 runs xn1 at a higher density and a higher Vgs (0.637 V at ss with bcs against 0.591 V with wcs).

## Open

This is not mended. A gate-source voltage carries the full process spread of the threshold, so adding a PTAT term to cancel the temperature slope would still leave about ±13% over process, and it would undo the centring at tt, ss_hot and ff_cold. A reference within ±2% over process and temperature needs a junction (a bandgap on a bipolar or diode device, which the block's device list does not allow today) or a trim of vbg at test. The architecture's preset window of ±2% over corners and crossings cannot be met with the present reference.
