# Corner crossings

The sign-off corners pair the slow process with the hot end and the fast process with the cold end, each with the passives of the same sense. The specification's ranges also allow the opposite pairings, so we ran each block's shortest bench once at five crossings. These runs sit outside CI. They use a scratch configuration of kind models with the same kit, [library] and benches as signoff/coreclock.toml, its own corners and no rows, kept in build/scratch/crossings/crossings.toml and not committed.

| crossing | process | VDD | temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 °C | wcs |
| ff_hot_low | ff | 1.14 V | 125 °C | bcs |
| ff_hot_high | ff | 1.26 V | 125 °C | bcs |
| ss_hot_bcs | ss | 1.14 V | 125 °C | bcs |
| ff_cold_wcs | ff | 1.26 V | -40 °C | wcs |

Every run is `signoff sim build/scratch/crossings/crossings.toml BENCH --corner CROSSING --out build/scratch/crossings/BENCH.CROSSING`, and every figure comes from the schematic. The regulator bench was run at ff_hot_low and ss_cold earlier (doc/failures/regulator-ring-load.md) and is not repeated here.

The refbuf, lockdet, divchain and prescaler benches contain no rppd or MIM device, so ss_hot_bcs and ff_cold_wcs are the same simulation as ss_hot and ff_cold for them.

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
| all five | bias | vbg 0.417 to 0.740 V, see doc/failures/bias-vbg-crossings.md | miss (presets window ±2%) |
| ss_cold | presets | taps 0.910, 0.994, 1.076 V, settle 473 ns, leakage 7.3 nA | miss (taps, settling, leakage) |
| ff_hot_low | presets | taps 0.536, 0.584, 0.632 V, settle 164 ns, leakage 6.1 nA | miss (taps, leakage) |
| ff_hot_high | presets | taps 0.542, 0.590, 0.639 V, settle 325 ns, leakage 6.9 nA | miss (taps, leakage) |
| ss_hot_bcs | presets | taps 0.793, 0.865, 0.939 V, settle 155 ns, leakage 0.18 nA | miss (taps 5.7% high) |
| ff_cold_wcs | presets | taps 0.716, 0.780, 0.845 V, settle 473 ns, leakage 0.008 nA | miss (taps 5.1% low, settling) |
| ss_cold | lockdet | threshold 0.980 ns | pass (0.6 to 1.5 ns) |
| ff_hot_low | lockdet | threshold 1.063 ns | pass |
| ff_hot_high | lockdet | threshold 0.948 ns | pass |
| ss_cold | prescaler | prescaler_ok 1 | pass |
| ff_hot_low | prescaler | prescaler_ok 1 | pass |
| ff_hot_high | prescaler | prescaler_ok 1 | pass |
| ss_cold | divchain | operating point fails, no figure | miss (bench does not run) |
| ff_hot_low | divchain | divchain_ok 0 | miss |
| ff_hot_high | divchain | divchain_ok 0 | miss |
| ff_hot_low | powerdown | whole IP 150.2 µA: divchain 82.6, outbuf 53.3, regulator 9.0, cpump 1.7, lvlshift 0.87 µA | runs, no limit |
| ff_hot_high | powerdown | whole IP 217.6 µA: divchain 111.3, outbuf 91.3, regulator 9.2, cpump 1.8, lvlshift 0.95 µA | runs, no limit |
| ss_cold | powerdown | stops at 357.7 ns, time step too small on vs_prescaler, with every node static | no figure |
| ss_hot_bcs | powerdown | whole IP 22.4 µA: divchain 17.0, outbuf 3.9, regulator 0.99 µA | runs, no limit |
| ff_cold_wcs | powerdown | whole IP 159.0 µA: divchain 130.8, outbuf 27.9 µA | runs, no limit |

## Misses

- bias and presets: vbg follows the threshold of xn1, so the taps leave the ±2% window at every crossing. This is not mended (doc/failures/bias-vbg-crossings.md).
- presets: the follower rings at ff with wcs passives and misses 400 ns, and the off leakage is 6 to 7 nA at ff and 125 °C and at the slow and cold crossing (doc/failures/presets-crossings.md).
- divchain: divchain_ok is 0 at both fast and hot crossings, and the ss_cold run fails its operating point. The cause was not traced within these runs.
- powerdown: lvlshift and div2 now rest in power-down, and the bench runs to its end at every crossing but ss_cold. There it stops at 357.7 ns with no node moving, which points at the tolerance on the sub-nA block currents. The same deck run by hand with abstol = 1e-11 reaches its end and reads 10.8 µA (divchain 9.6 µA, outbuf 1.2 µA). divchain's floating TSPC nodes and outbuf's decap leakage dominate at every crossing (doc/failures/powerdown-clock-chain.md).

## Not run

- pump: the bench was being rewritten in the work tree, and its ss_cold run failed its operating point on ibias in that version. A copy of the committed deck could not be run from the scratch folder, because its includes are relative. No pump figure exists at any crossing.
- ring: its bench takes about 38 CPU minutes at tt and was not run at any crossing.
- lockdet, divchain and prescaler at ss_hot_bcs and ff_cold_wcs, which equal ss_hot and ff_cold for them.
