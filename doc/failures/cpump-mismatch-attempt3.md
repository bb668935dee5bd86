# Pump mismatch run, third attempt

The row static_phase_error_mismatch (limit 50 ps on every sample) is still missed after the third attempt. Every sample now gives a figure, and 19 of the 20 are under the limit. The worst is sample 7 at 69.1 ps, at code 32.

## What was changed

- The fixed dn-side charge was traced to the switch overlaps that the pfd's upb and dnb set (cpump-overlap-split.md). Each side of the pump now has its own make-before-break latch, and the nominal error fell from 15 to 42 ps to under 6 ps at every corner.
- With the switch drive no longer depending on the pfd's second outputs, the reset path was cut to one wide NAND. The up and dn pulses fell from 336 ps to 250 ps at tt, which scales down the error from any up/dn current mismatch.
- Every mirror on iref was moved from L 1 um to L 2 um at the same W/L, and the up source, its replica and its copy likewise. The kit's mismatch model then gives sigma(Vt) of about 1 mV for the dn sink and 0.3 mV for the up source. The DC up/dn mismatch over the sweep is now at most 4.5 % in the samples, well inside the servo's +/-14 % trim.
- The bench now measures up and dn on one pump instance, sweeps the div offset over +/-150 ps and takes the zero from the points either side of the sign change. Its step control was also fixed (cpump-bench-timestep.md).

## Results

The nominal runs of the detector-and-pump bench on the schematic, without mismatch, give the following signed static phase error in ps (code 76 at 0.66 VDD, code 76 at 0.74 VDD, and code 32).

| corner | VDD (V) | pulse (ps) | low | high | code 32 |
|---|---|---|---|---|---|
| tt | 1.2 | 250 | -4.6 | -3.9 | -4.2 |
| tt | 1.14 | 280 | -4.5 | -4.7 | -1.5 |
| ss_hot | 1.14 | 351 | -4.0 | -4.8 | -3.0 |
| ff_cold | 1.26 | 187 | -2.3 | -0.8 | 0.1 |

The 20-sample run at tt and 1.2 V (`--samples 20`, the kit's fixed seeds) gave these signed errors in ps, with the largest DC up/dn mismatch of each sample.

| sample | up/dn (%) | low | high | code 32 |
|---|---|---|---|---|
| 1 | 0.5 | -17.6 | -16.5 | -16.4 |
| 2 | 0.3 | 20.1 | 22.5 | 38.9 |
| 3 | 1.5 | 3.8 | 5.2 | 13.7 |
| 4 | 0.6 | 5.8 | 8.1 | 23.3 |
| 5 | 3.1 | -4.8 | -3.7 | -6.2 |
| 6 | 1.9 | 2.5 | 5.0 | 20.8 |
| 7 | 0.6 | 32.9 | 37.4 | 69.1 |
| 8 | 1.2 | 3.3 | 2.5 | 3.8 |
| 9 | 1.2 | 6.1 | 6.2 | 8.2 |
| 10 | 4.5 | -5.7 | -4.6 | 1.0 |
| 11 | 0.8 | -6.3 | -8.7 | -17.6 |
| 12 | 2.7 | -4.5 | -3.8 | -7.1 |
| 13 | 1.4 | 3.1 | 3.5 | -3.2 |
| 14 | 1.1 | 6.9 | 7.6 | 14.8 |
| 15 | 0.7 | -9.8 | -9.7 | -12.2 |
| 16 | 1.5 | 5.2 | 8.3 | 12.8 |
| 17 | 2.4 | -4.4 | -5.1 | -8.9 |
| 18 | 1.0 | -17.6 | -16.1 | -14.9 |
| 19 | 1.2 | -0.7 | 1.9 | 10.7 |
| 20 | 0.5 | -9.1 | -9.5 | -12.3 |

An intermediate run with the new latch alone (L 1 um mirrors and the old 336 ps reset path) gave figures for 18 of 20 samples, with a worst of 65.1 ps at code 32. The other two failed on an unsettled charge at the first swept offset, which led to the four settling cycles.

## Where the rest comes from

In samples 2 and 7 the error at code 32 is close to twice the error at code 76, so a fixed charge of about 0.3 fC a cycle remains in those samples, on top of a timing skew. We suspect the dummy follower's offset acting on the triode PMOS switches during the overlaps. Its input pair (4/0.5 um) has an offset sigma near 4 mV, against only about 10 mV across the switch at code 32. This has not been shown. A larger follower pair, or PMOS switches with more drop across them, were not tried.

| attempt | worst sample (ps) | samples without a figure |
|---|---|---|
| second | 61 | 6 of 20 |
| third | 69.1 | 0 of 20 |

The first pass left no figure for this row in the project. The best worst-sample value over a complete run is 69.1 ps, from the third attempt. The second attempt's 61 ps covers only the 14 samples that gave a figure.
