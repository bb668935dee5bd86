# Ring gain at the slow and cold crossing

At ss, 1.14 V, -40 °C with wcs passives the ring bench finds its lowest lock point at 600 MHz in band 4, at a rail of 0.805 V, with a relative gain of 4.51 /V. The budgets of the architecture (Operating window, and the supply-ripple line) take about 3.8 /V as the largest relative gain, and the sign-off corners give 3.45, 3.05 and 3.48 /V at tt, ss_hot and ff_cold. The largest Kvco over the lock points there is 4.11 GHz/V (band 6 at 1.0 GHz), also above the plan's 3.5 GHz/V. Every other ring figure passes at this crossing and at the four others.

## Results

Schematic, `signoff sim build/scratch/crossings/crossings.toml ring --corner CROSSING`, one run a crossing at the crossing's own supply. The coverage rows are held at 1.14 V, so ff_cold_wcs was run a second time with `--at vdd=1.14` (last column). At 1.14 V ff_hot_high is the same simulation as ff_hot_low. The lowest lock point is the lock rail of the nearest-band search at the 0.82 V middle preset, over N = 12 to 20.

| figure | ss_cold | ff_hot_low | ff_hot_high | ss_hot_bcs | ff_cold_wcs | ff_cold_wcs |
|---|---|---|---|---|---|---|
| VDD, V | 1.14 | 1.14 | 1.26 | 1.14 | 1.26 | 1.14 |
| coverage_low_mhz | 102.2 | 335.0 | 333.0 | 175.8 | 233.6 | 234.4 |
| coverage_high_mhz | 1677.4 | 2098.9 | 2097.1 | 1531.5 | 2383.2 | 2400.6 |
| band_overlap_pct | 87.2 | 77.3 | 76.8 | 81.8 | 81.9 | 82.2 |
| band 0 at the 0.75 V preset, MHz | 195.3 | 455.0 | 450.4 | 264.4 | 367.3 | 369.3 |
| band 7 at the 0.89 V preset, MHz | 1614.0 | 2067.5 | 2066.9 | 1494.4 | 2337.2 | 2325.5 |
| largest band step | 1.267 | 1.210 | 1.210 | 1.220 | 1.234 | 1.234 |
| smallest preset span over the step | 1.34 | 1.09 | 1.09 | 1.19 | 1.20 | 1.20 |
| lowest lock point | 600 MHz, band 4 | 900 MHz, band 3 | 600 MHz, band 1 | 1000 MHz, band 6 | 800 MHz, band 3 | 1000 MHz, band 4 |
| lowest lock rail, V | 0.805 | 0.803 | 0.793 | 0.809 | 0.795 | 0.797 |
| relative gain there, 1/V | 4.51 | 2.53 | 2.63 | 2.92 | 3.54 | 3.49 |
| relative_gain_max_per_v | 4.51 | 2.53 | 2.63 | 3.06 | 3.54 | 3.50 |
| kvco_lock_max_ghz_per_v | 4.11 | 2.36 | 2.29 | 2.92 | 3.43 | 3.49 |
| div2_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| lvlshift_duty_worst_pct | 44.6 | 48.0 | 47.2 | 46.2 | 51.6 | 51.8 |
| wall time of the run, s | 203 | 235 | 253 | 213 | 272 | 258 |

The coverage rows of the specification (at most 600 MHz and at least 1000 MHz over the control range at 1.14 V, overlap at least 10%) pass at every crossing. So do the architecture's band targets (band 0 at the low preset at or below 600 MHz, band 7 at the high preset at or above 1250 MHz, every band tuning by more than one step between the presets). The fast and hot crossings have the least span over the step, 1.09.

## Cause

The gain of the ring follows the overdrive of its devices on the rail. A fit of ln f against ln(rail - Vt) over band 4's six points gives an effective threshold of 0.46 V at ss_cold, against 0.35 V at ss_hot_bcs, 0.39 V at ff_cold_wcs and 0.25 V at ff_hot_low, with an exponent of 1.4 to 1.6. At ss_cold a rail of 0.805 V therefore leaves only about 0.35 V of overdrive, and the exponent over that gives the 4.5 /V the bench measures. The slow process and the cold end both raise the threshold, so nothing cancels here, as it does at ss_hot and ff_cold. Band 0 shows the same thing: it speeds up by 3.7 times from 0.65 to 0.90 V at ss_cold and by 2.0 times at ff_hot_low.

## Effect

- Supply ripple: the rail path of the budget, 6.8 ps at 3.8 /V, scales to about 8.1 ps at 4.51 /V, and the sum of the three paths to about 11.1 ps of the 12 ps row. This is scaled from the gain alone. The ripple bench was not run at this crossing.
- Loop gain: the sequencer measures the gain and lowers the pump code by the same factor, so the bandwidth should hold. Whether the code at N = 12 stays at 32 or above was not checked.
- The ring bench assumes the presets at their nominal 0.75, 0.82 and 0.89 V. At this crossing the presets follow vbg to 0.91, 0.99 and 1.08 V (doc/failures/bias-vbg-crossings.md), so the band search would run near the top of the rail and the lock points would differ from those above.

## Open

This is not mended. With the fit above, the gain falls to 3.8 /V only at a rail of about 0.87 V, and even the 0.82 V middle preset gives about 4.3 /V, so no choice of band inside the present window helps. The lock would have to sit near the top of the control range at this crossing, which is already bound by the pump's and the pass device's headroom at 0.90 V. sg13_lv is the kit's low-threshold device, so no lower threshold is available.

## Level shifter duty cycle

At ss_cold the level shifter's worst duty cycle is 44.6%, outside its 50 ±5% target. It comes from band 7 at the top of the control range, at 1662 MHz, where the loop never runs. At or below 1.05 GHz the worst at this crossing is 46.6% (126 MHz, band 1 at 0.65 V).
