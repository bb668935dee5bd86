# Presets: settling and off leakage at the crossings

Apart from the taps, which follow vbg (doc/failures/bias-vbg-crossings.md), the presets bench found two faults of its own at the crossings. Every figure comes from the presets bench on the schematic, run through a scratch configuration with `signoff sim build/scratch/crossings/crossings.toml presets --corner CROSSING`.

| crossing | slowest move to 0.1% | off leakage on c1, worst of 0.65 to 0.90 V |
|---|---|---|
| ss, -40 °C, 1.14 V, wcs | 473 ns | 7.3 nA |
| ff, 125 °C, 1.14 V, bcs | 164 ns | 6.1 nA |
| ff, 125 °C, 1.26 V, bcs | 325 ns | 6.9 nA |
| ss, 125 °C, 1.14 V, bcs | 155 ns | 0.18 nA |
| ff, -40 °C, 1.26 V, wcs | 473 ns | 0.008 nA |

The limits are 400 ns (20 reference cycles) and 0.5 nA.

## Settling

At ff with wcs passives the follower rings. A waveform of the same deck shows c1 swinging by about ±3 mV with a period near 50 ns, which decays over some 400 ns after each move. The loop has two high-impedance nodes, c1 and the gate pair gp/gn, and the gate pole sits below the loop's crossover. The OTA's bias comes from an rppd string, so wcs resistors lower its current and move the gate pole further down. At the slow and cold crossing the slow move is the step to the high tap, which asks for 1.07 V from 1.14 V, so that case belongs to vbg.

One attempt was run at ff with wcs passives. Doubling the tail of presets_ota (both amplifiers) gave 495 ns and moved the taps by up to 19%, because the PMOS loads were not scaled with it. A working fix needs the gate pole above the crossover, for example by a lower output resistance at gp/gn, and a check at all eight corners.

## Leakage

At ff and 125 °C the off leakage is 12 to 14 times the limit. By the leakage budget of the static phase error (1 nA / 8 µA × 20 ns = 2.5 ps) it adds about 15 ps at the lowest pump code. The source was not traced within this run. The 7.3 nA at the slow and cold crossing is unexpected at -40 °C and needs the same trace.
