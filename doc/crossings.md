# Corner crossings

The sign-off corners pair the slow process with the hot end and the fast process with the cold end, each with the passives of the same sense. The specification's ranges also allow the opposite pairings, so we ran each block's shortest bench once at five crossings. These runs sit outside CI. They use a scratch configuration of kind models with the same kit, [library] and benches as signoff/coreclock.toml, its own corners and no rows, kept in build/scratch/crossings/crossings.toml and not committed.

| crossing | process | VDD | temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 °C | wcs |
| ff_hot_low | ff | 1.14 V | 125 °C | bcs |
| ff_hot_high | ff | 1.26 V | 125 °C | bcs |
| ss_hot_bcs | ss | 1.14 V | 125 °C | bcs |
| ff_cold_wcs | ff | 1.26 V | -40 °C | wcs |

Every run is `signoff sim build/scratch/crossings/crossings.toml BENCH --corner CROSSING --out build/scratch/crossings/BENCH.CROSSING`, and every figure comes from the schematic. The pump and ring runs wrote to build/scratch/cross/BENCH.CROSSING instead, and the ring was also run at ff_cold_wcs with `--at vdd=1.14`, the supply of the coverage rows. The regulator bench was run at ff_hot_low and ss_cold earlier (doc/failures/regulator-ring-load.md) and is not repeated here. The bias, presets and lock_point rows below come from the threshold-difference reference of circuits/bias.sp, through a second scratch configuration with the same kit, [library] and benches, the sign-off corners and the five crossings as corners and no rows: `signoff sim build/scratch/cross.toml BENCH --corner CROSSING --out build/scratch/BENCH.CROSSING`. lock_point simulates ring, lvlshift and div2 from their merged extraction.

The refbuf, lockdet, divchain and prescaler benches contain no rppd or MIM device, so ss_hot_bcs and ff_cold_wcs are the same simulation as ss_hot and ff_cold for them. pump_static is a DC bench at its own supply of 1.14 V, so for it ff_hot_high repeats ff_hot_low, and ss_hot_bcs and ff_cold_wcs repeat ss_hot and ff_cold.

## Results

A figure is judged against the specification's row where one applies, and otherwise against the block's target in the architecture.

| crossing | bench | figures | result |
|---|---|---|---|
| ss_cold | refbuf | delay 135.9 ps, slope 14.9 V/ns | runs, no target |
| ff_hot_low | refbuf | delay 99.2 ps, slope 18.6 V/ns | runs, no target |
| ff_hot_high | refbuf | delay 87.6 ps, slope 23.3 V/ns | runs, no target |
| ss_hot_bcs | refbuf | delay 139.6 ps, slope 13.1 V/ns | runs, no target |
| ff_cold_wcs | refbuf | delay 83.9 ps, slope 27.1 V/ns | runs, no target |
| ss_cold | outbuf | rise 35.0 ps, fall 34.2 ps, duty 52.8%, no runt | pass (edges under 80 ps) |
| ff_hot_low | outbuf | rise 29.2 ps, fall 28.8 ps, duty 51.5%, no runt | pass |
| ff_hot_high | outbuf | rise 26.1 ps, fall 25.6 ps, duty 51.3%, no runt | pass |
| ss_hot_bcs | outbuf | rise 40.3 ps, fall 38.9 ps, duty 52.8%, no runt | pass |
| ff_cold_wcs | outbuf | rise 21.7 ps, fall 20.9 ps, duty 51.2%, no runt | pass |
| all five | bias | vbg 0.567 to 0.606 V at the crossing's VDD, see doc/failures/lock-point-slow-cold.md | miss (presets window ±2% at ss_cold) |
| ss_cold | presets | taps 0.696, 0.762, 0.827 V, settle 134 ns, leakage 0.57 nA | miss (taps 7.1% low, leakage) |
| ff_hot_low | presets | taps 0.747, 0.817, 0.888 V, settle 125 ns, leakage 0.11 nA | pass (taps within 0.38%) |
| ff_hot_high | presets | taps 0.755, 0.825, 0.895 V, settle 152 ns, leakage 0.14 nA | pass (taps within 0.61%) |
| ss_hot_bcs | presets | taps 0.737, 0.806, 0.875 V, settle 130 ns, leakage 0.093 nA | pass (taps within 1.7%) |
| ff_cold_wcs | presets | taps 0.742, 0.812, 0.881 V, settle 256 ns, leakage 0.002 nA | pass (taps within 1.0%) |
| ss_cold | lockdet | threshold 0.980 ns | pass (0.6 to 1.5 ns) |
| ff_hot_low | lockdet | threshold 1.063 ns | pass |
| ff_hot_high | lockdet | threshold 0.948 ns | pass |
| ss_cold | prescaler | prescaler_ok 1 | pass |
| ff_hot_low | prescaler | prescaler_ok 1 | pass |
| ff_hot_high | prescaler | prescaler_ok 1 | pass |
| ss_cold | divchain | divchain_ok 1 | pass, after the bench mend (doc/failures/divchain-crossings.md) |
| ff_hot_low | divchain | divchain_ok 0 | miss |
| ff_hot_high | divchain | divchain_ok 0 (before the bench mend) | miss |
| ss_hot_bcs | divchain | divchain_ok 1 | pass |
| ff_cold_wcs | divchain | divchain_ok 1 | pass |
| ss_cold | pump | static phase error 6.7, 5.4, 11.7 ps (code 76 at 0.75 and 0.89 V, code 32, ideal 4 µA bias), PFD pulse 338 ps; at the lock point, see lock_point | pass (at most 50 ps) |
| ff_hot_low | pump | static phase error 5.7, 4.3, 8.4 ps, PFD pulse 242 ps | pass |
| ff_hot_high | pump | static phase error 5.4, 4.8, 8.7 ps, PFD pulse 206 ps | pass |
| ss_hot_bcs | pump | static phase error 4.3, 3.5, 5.3 ps, PFD pulse 350 ps | pass |
| ff_cold_wcs | pump | static phase error 1.2, 0.9, 1.6 ps, PFD pulse 188 ps | pass |
| ss_cold | pump_static | codes 32, 76, 100 give 8.43, 18.96, 24.55 µA, up/dn mismatch 0.54%, up source headroom 33 mV at 0.90 V | pass (match within 3%) |
| ff_hot_low | pump_static | 9.48, 20.79, 26.76 µA, mismatch 1.30%, headroom -38 mV | pass |
| ss_hot_bcs | pump_static | 8.82, 19.60, 25.31 µA, mismatch 1.58%, headroom -49 mV | pass |
| ff_cold_wcs | pump_static | 9.28, 20.55, 26.52 µA, mismatch 0.47%, headroom 38 mV | pass |
| ss_cold | lock_point | lock at 0.742 to 0.791 V over N = 12 to 20 (bands 5 to 7); at the highest, N = 20, band 7, code 43: static phase error 9.78 ps with 335 mV on the up source, supply ripple 9.75 ps p-p with the rail at 0.788 V | pass (50 ps, 12 ps p-p) |
| ff_hot_low | lock_point | lock at 0.784 to 0.854 V (bands 1 to 4); at N = 14, band 1, code 68: 1.52 ps, 5.35 ps p-p | pass |
| ff_hot_high | lock_point | lock at 0.797 to 0.861 V (bands 1 to 4); at N = 14, band 1, code 73: 1.36 ps, 5.15 ps p-p | pass |
| ss_hot_bcs | lock_point | lock at 0.781 to 0.836 V (bands 3 to 7); at N = 12, band 3, code 57: 4.08 ps, 6.62 ps p-p | pass |
| ff_cold_wcs | lock_point | lock at 0.804 to 0.841 V (bands 1 to 4); at N = 18, band 3, code 54: 0.77 ps, 6.85 ps p-p | pass |
| ss_cold | ring | coverage 102 to 1677 MHz, overlap 87.2%, largest step 1.267, lowest lock 600 MHz at 0.805 V with 4.51 /V | miss (gain over the budget's 3.8 /V) |
| ff_hot_low | ring | coverage 335 to 2099 MHz, overlap 77.3%, largest step 1.210, lowest lock 900 MHz at 0.803 V with 2.53 /V | pass |
| ff_hot_high | ring at 1.26 V | coverage 333 to 2097 MHz, overlap 76.8%, largest step 1.210, lowest lock 600 MHz at 0.793 V with 2.63 /V | pass |
| ss_hot_bcs | ring | coverage 176 to 1531 MHz, overlap 81.8%, largest step 1.220, lowest lock 1000 MHz at 0.809 V with 2.92 /V | pass |
| ff_cold_wcs | ring at 1.26 V | coverage 234 to 2383 MHz, overlap 81.9%, largest step 1.234, lowest lock 800 MHz at 0.795 V with 3.54 /V | pass |
| ff_cold_wcs | ring at 1.14 V | coverage 234 to 2401 MHz, overlap 82.2%, largest step 1.234, lowest lock 1000 MHz at 0.797 V with 3.49 /V | pass |
| ff_hot_low | powerdown | whole IP 150.2 µA: divchain 82.6, outbuf 53.3, regulator 9.0, cpump 1.7, lvlshift 0.87 µA | runs, no limit |
| ff_hot_high | powerdown | whole IP 217.6 µA: divchain 111.3, outbuf 91.3, regulator 9.2, cpump 1.8, lvlshift 0.95 µA | runs, no limit |
| ss_cold | powerdown | stops at 357.7 ns, time step too small on vs_prescaler, with every node static | no figure |
| ss_hot_bcs | powerdown | whole IP 22.4 µA: divchain 17.0, outbuf 3.9, regulator 0.99 µA | runs, no limit |
| ff_cold_wcs | powerdown | whole IP 159.0 µA: divchain 130.8, outbuf 27.9 µA | runs, no limit |

## Misses

- bias and presets: vbg is a PMOS less an NMOS threshold, and the taps still leave the ±2% window by 7.1% at ss_cold. The loop locks at 0.742 to 0.861 V at every crossing, inside the 0.65 to 0.90 V control range (doc/failures/lock-point-slow-cold.md).
- presets: every move settles within 256 ns. The bench reads an off leakage of 0.57 nA at ss_cold, against 0.5 nA; it was not traced in this run, and earlier readings there of 1.9 and 4.8 nA came from the same bench on other bias cells, one of them from an unsettled point of the sweep (doc/failures/presets-crossings.md).
- divchain: divchain_ok is 0 at both fast and hot crossings. In the last 2/3 cell a modout edge couples onto a floating first-stage node, which then drains the precharged node. Swapping the two devices of the swallow stack cured it, but made the operating point of the model's divider deck fail at ff_cold and 1.26 V, a sign-off corner, so the swap was taken back (doc/failures/divchain-crossings.md).
- powerdown: lvlshift and div2 now rest in power-down, and the bench runs to its end at every crossing but ss_cold. There it stops at 357.7 ns with no node moving, which points at the tolerance on the sub-nA block currents. The same deck run by hand with abstol = 1e-11 reaches its end and reads 10.8 µA (divchain 9.6 µA, outbuf 1.2 µA). divchain's floating TSPC nodes and outbuf's decap leakage dominate at every crossing (doc/failures/powerdown-clock-chain.md).
- ring: at ss_cold the lowest lock point (600 MHz, band 4, rail 0.805 V) has a relative gain of 4.51 /V, over the 3.8 /V the budgets assume, because the slow process and the cold end both raise the threshold. Coverage, overlap and the band targets pass at every crossing. The level shifter's duty cycle reaches 44.6% at ss_cold, but only at band 7 and 1.66 GHz, above any lock point. Neither is mended (doc/failures/ring-crossings.md).

## Mended

- drawn oscillator: before the redraw of lvlshift, the oscillator bench on the merged extraction stopped at ss_cold, as at ff_cold and 1.14 V, with no div2 edges at the top of band 7. With the redrawn lvlshift and the ring's mended ground return, pre_layout=1 in the merged netlists (`signoff sim build/scratch/cross/osc.toml oscillator --corner CROSSING`, a scratch analog configuration with the crossings as corners, each at its own supply), div2 divides at all five, and coverage_high_mhz is 1472.8 at ss_cold, 1877.7 at ff_hot_low, 1875.0 at ff_hot_high, 1351.3 at ss_hot_bcs and 2141.8 at ff_cold_wcs.
- pump: its bench failed its operating point at ss_cold with the default Newton iteration limit. That was a bench fault, mended with a higher itl1, and every pump figure with a target then passes at every crossing (doc/failures/pump-crossings.md). The case is kept as the row pump_slow_cold of signoff/cases.toml.
- divchain at ss_cold: the bench asked for a DC solution of nodes held only by leakage. It now ramps its supply from 0 V and judges the periods after 16 input cycles, and the divider passes there (doc/failures/divchain-crossings.md).

## Not run

- pump: the 20-sample mismatch run was not repeated at any crossing.
- powerdown, refbuf, outbuf, lockdet, prescaler, divchain, pump, pump_static and ring were not rerun after the change of the bias cell to the threshold-difference reference, which none of them depends on except powerdown; there the bias cell's own off current, from the bias bench, moved from 1124 to 785 nA at ff_hot_low and from 123 to 81 nA at ss_hot.
- lockdet and prescaler at ss_hot_bcs and ff_cold_wcs, which equal ss_hot and ff_cold for them.
- divchain at ff_hot_high after the bench mend.
- pump: the rows above were run before the presets amplifier was cascoded. Only ss_cold was run after it, by hand on the generated deck with the higher itl1, and gave 6.58, 5.40 and 11.63 ps.
