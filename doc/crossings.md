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
| ss_cold | divchain | divchain_ok 1 | pass, after the mend (doc/failures/divchain-crossings.md) |
| ff_hot_low | divchain | divchain_ok 1 | pass, after the mend |
| ff_hot_high | divchain | divchain_ok 1 | pass, after the mend |
| ss_hot_bcs | divchain | divchain_ok 1 | pass |
| ff_cold_wcs | divchain | divchain_ok 1 | pass |
| ss_cold | powerdown | stops at 514.7 ns, time step too small on vs_div2 | no figure |
| ff_hot_high | powerdown | stops at 450.5 ns, time step too small on vdd | no figure |

## Misses

- bias and presets: vbg follows the threshold of xn1, so the taps leave the ±2% window at every crossing. This is not mended (doc/failures/bias-vbg-crossings.md).
- presets: the follower rings at ff with wcs passives and misses 400 ns, and the off leakage is 6 to 7 nA at ff and 125 °C and at the slow and cold crossing (doc/failures/presets-crossings.md).
- powerdown: the bench stops at every crossing tried, as it does at ff_cold (doc/failures/powerdown-clock-chain.md).

## Mended

- divchain: divchain_ok was 0 at both fast and hot crossings and the ss_cold run failed its operating point. In the last 2/3 cell a modout edge coupled onto a floating first-stage node, and the bench asked for a DC solution of nodes held only by leakage. div23's swallow stack now has the p device next to that node and the bench ramps its supply from 0 V, so the divider passes at all eight corners (doc/failures/divchain-crossings.md). The divchain rows above come from these later runs, with their output in build/scratch/div/divchain.CROSSING.

## Not run

- pump: the bench was being rewritten in the work tree, and its ss_cold run failed its operating point on ibias in that version. A copy of the committed deck could not be run from the scratch folder, because its includes are relative. No pump figure exists at any crossing.
- ring: its bench takes about 38 CPU minutes at tt and was not run at any crossing.
- lockdet and prescaler at ss_hot_bcs and ff_cold_wcs, which equal ss_hot and ff_cold for them.
- powerdown at ff_hot_low, ss_hot_bcs and ff_cold_wcs.
