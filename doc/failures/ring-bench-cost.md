# Ring: bench too slow for sign-off

The ring bench ran every band at 11 rails, 25 mV of control apart, with 4 cycles of start-up and 8 measured cycles at a 20 ps step, and took about 20 CPU minutes at tt. Sign-off runs it at three corners on two cores together with every other bench.

## Fix

- The sweep has 6 rails a band, 50 mV of control apart, still spread between the two regulated ends. Values between the points come from a parabola through the three nearest points (coreclock/ring.py), which also gives the ring gain at the lock as its slope.
- Each sweep run takes 2 cycles of start-up and 5 measured cycles, at 50 steps a cycle of the expected frequency.
- The regulated ends are read over 5 cycles from 130 ns, and the divider check counts 10 periods of div2 against 20 of its input.

With the 11-point tt sweep split into its even and odd points, the parabola through the even points met the odd ones within 0.034 %, and its lock rails stayed within 0.02 mV of those from all 11 points.

## Result at tt

Both runs are of the schematic at tt with VDD 1.14 V (signoff sim, bench ring). The new run took 529 CPU seconds, against about 20 CPU minutes before.

| figure | 11 rails | 6 rails |
|---|---|---|
| coverage_low_mhz | 189.01 | 188.41 |
| coverage_high_mhz | 1907.45 | 1902.23 |
| band_overlap_pct | 82.87 | 82.79 |
| rail_low_v | 0.6583 | 0.6577 |
| rail_high_v | 0.9055 | 0.9042 |
| lock_rail_low_v (800 MHz, band 4) | 0.80220 | 0.80224 |
| relative_gain_low_lock_per_v | 3.429 | 3.449 |
| relative_gain_max_per_v | 3.429 | 3.449 |
| kvco_lock_max_ghz_per_v | 3.335 | 3.302 |
| freq_b7_preset_high_mhz | 1851.98 | 1846.50 |
| freq_b0_preset_low_mhz | 298.77 | 297.37 |
| lvlshift_duty_worst_pct | 47.02 | 47.75 |
| ring_current_max_ma | 3.879 | 3.857 |

The regulated ends now read the rail 0.6 to 1.4 mV lower, because they are taken over a shorter and later window. The preset frequencies follow the ends and fell by 0.15 to 0.5 %. The lock rails moved by less than 0.13 mV. The gains at the lock points moved by up to 1 %, since they are now the slope of the parabola where they were the chord of a 25 mV segment. The bench still takes about twice the 4 CPU minutes wanted. The two regulated runs of 150 and 190 ns at a 20 ps step hold about a third of its time steps.

## Results at every corner

Schematic, VDD 1.14 V, signoff sim, bench ring, one run a corner. The lowest lock point is band 4 at 800 MHz at tt, band 5 at 800 MHz at ss_hot and band 3 at 900 MHz at ff_cold.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band 7 at the 0.89 V preset, MHz | 1846.5 | 1492.6 | 2325.2 |
| band 0 at the 0.75 V preset, MHz | 297.4 | 226.6 | 429.3 |
| coverage_low_mhz | 188.4 | 150.2 | 273.6 |
| coverage_high_mhz | 1902.2 | 1529.7 | 2404.9 |
| band_overlap_pct | 82.8 | 78.4 | 84.9 |
| lowest lock rail, V | 0.8022 | 0.8163 | 0.7971 |
| relative gain there, 1/V | 3.449 | 3.052 | 3.484 |
| relative_gain_max_per_v | 3.449 | 3.052 | 3.484 |
| kvco_lock_max_ghz_per_v | 3.302 | 2.908 | 3.235 |
| lvlshift_duty_worst_pct | 47.75 | 46.32 | 47.09 |
| ring_current_max_ma | 3.86 | 3.07 | 5.10 |
| CPU seconds | 529 | 519 | 536 |
