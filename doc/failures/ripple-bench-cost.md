# Ripple: bench cost and shares at every corner

The ripple bench took 19 to 23 CPU minutes a corner. Its lock search ran all 8 bands at three rails, and each of its seven runs through the regulator took 185 ns, of which the first 80 ns were left to settle.

## Changes

- The search runs the 8 bands at the middle preset rail only, for 2 cycles of start-up and 5 measured cycles at 50 steps a cycle. A relative gain of 3.4 /V ranks the lock rails of the five targets. The two lowest are then fitted from runs 70 mV either side, as before, so 10 to 12 short runs take the place of 24.
- The runs through the regulator take 110 ns and keep the last 80 ns, which hold three whole ripple periods. Every run is compared with the quiet run edge by edge, so the settling that they share cancels, and only the part locked to the ripple is counted (ripple-edge-noise.md).
- The seven runs stay separate. Runs that ripple two paths at once would give a share only if the paths added exactly. At tt the 40 MHz tone of the total run differed from the sum of the five single-path tones by 0.77 ps p-p, which is larger than three of the shares.

At tt the search found the same lock as before (band 4, 800 MHz) at a rail of 0.80318 V, against 0.80325 V with the earlier 24-run search, and a relative gain of 3.422 /V against 3.420 /V. The bench took 638 CPU seconds at tt, still about twice the 6 minutes wanted. The earlier bench was not rerun on the present circuits, so the shares before and after the change of method are compared on one run in ripple-edge-noise.md.

## Results

Schematic, signoff sim, bench ripple, one run a corner. Shares are the p-p with 10 mV at 40 MHz on that path alone.

| figure (ps unless stated) | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock band and target | 4, 800 MHz | 4, 600 MHz | 3, 900 MHz |
| lock rail | 0.8032 V | 0.7938 V | 0.7991 V |
| relative gain at the lock | 3.42 /V | 3.30 /V | 3.43 /V |
| phase_deviation_pp_ps (limit 12) | 7.08 | 6.28 | 7.00 |
| all edges, p-p | 8.18 | 6.39 | 8.15 |
| rail share | 5.53 | 4.46 | 6.20 |
| lvlshift share | 1.52 | 1.15 | 0.77 |
| decoder share | 0.42 | 0.22 | 0.37 |
| div2 share | 0.39 | 0.06 | 0.33 |
| outbuf share | 0.82 | 0.70 | 0.49 |
| edge_noise_rms_ps | 0.47 | 0.10 | 0.44 |
| CPU seconds | 638 | 567 | 688 |

At ss_hot the search kept band 4 for 600 MHz, which band 4 misses by 63 MHz at the middle preset and band 3 by 66 MHz. The ring bench reads the middle preset rail about 4 mV higher through its own regulator set-up and keeps band 3 there, so the two benches find different lowest lock points at this corner.
