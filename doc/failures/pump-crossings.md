# Pump bench operating point at the slow and cold crossing

The detector-and-pump bench stopped before its first time step at ss, 1.14 V, -40 °C with wcs passives. ngspice reported "Transient op failed, timestep too small" with every node at NaN and named ibias as the trouble node. The same deck converged at tt, ss_hot, ff_cold and the other four crossings.

The fault is in the bench's simulation settings, not in the circuit. We reran the generated deck by hand at the same corner (an operating point only) and cut it down:

- With the detector replaced by sources that hold up and dn low, the deck converged, and the detector with its two reference buffers converged alone.
- The whole deck converged at tt and -40 °C and at ss and 27 °C, and with typical passives it still failed, so the slow process and the cold end together are needed.
- With the default itl1 of 100 the first Newton run failed, and then dynamic gmin stepping, true gmin stepping, source stepping and the transient op failed in turn. With itl1 = 300 the first run still failed, but dynamic gmin stepping completed and gave the same operating point as itl1 = 1000 (out 0.596 V, ibias 0.630 V). 150 and 200 still failed.

The bench now sets itl1=500. Where the old deck converged, the change moves the figures by a few femtoseconds at most. At ff_cold the decks before and after it gave the same figures to five digits. At tt they gave -3.1273, -2.3167 and -4.3367 ps before and -3.1273, -2.3199 and -4.3367 ps after, for code 76 at 0.75 V, code 76 at 0.89 V and code 32 (`signoff sim signoff/coreclock.toml pump --corner CORNER --samples 0`, schematic).

## Results at the crossings

Both pump benches were run at every crossing, because each is short and neither gives all of the pump's figures. The pump bench (about 45 s) gives the static phase error of the specification's row. pump_static (about 3 s, DC sweeps only) gives the current per code, the up/dn match over 0.65 to 0.90 V and the headroom, all at 1.14 V.

| crossing | error, code 76 at 0.75 / 0.89 V, code 32 (ps) | PFD pulse (ps) | code 32 / 76 / 100 (µA) | up/dn mismatch | up source Vds - Vdsat at 0.90 V |
|---|---|---|---|---|---|
| ss_cold | -6.7 / -5.4 / -11.7 | 338 | 8.43 / 18.96 / 24.55 | 0.54% | 33 mV |
| ff_hot_low | -5.7 / -4.3 / -8.4 | 242 | 9.48 / 20.79 / 26.76 | 1.30% | -38 mV |
| ff_hot_high | -5.4 / -4.8 / -8.7 | 206 | same run as ff_hot_low | | |
| ss_hot_bcs | -4.3 / -3.5 / -5.3 | 350 | 8.82 / 19.60 / 25.31 | 1.58% | -49 mV |
| ff_cold_wcs | -1.2 / -0.9 / -1.6 | 188 | 9.28 / 20.55 / 26.52 | 0.47% | 38 mV |
| tt | -3.1 / -2.3 / -4.3 | 251 | 8.97 / 19.93 / 25.75 | 0.47% | 2 mV |
| ss_hot | -4.2 / -3.1 / -5.8 | 350 | 8.82 / 19.60 / 25.31 | 1.58% | -49 mV |
| ff_cold | -1.3 / -0.5 / -0.3 | 188 | 9.28 / 20.55 / 26.52 | 0.47% | 38 mV |

All figures are from the schematic. The crossings ran `signoff sim build/scratch/crossings/crossings.toml pump --corner CROSSING` and the same for pump_static, and the last three rows ran `signoff sim signoff/coreclock.toml pump --corner CORNER --samples 0` and pump_static after the change. No mismatch samples were run at the crossings.

The static phase error is at most 11.7 ps at every crossing against the specification's 50 ps, and the mismatch at most 1.6% against the 3% target. pump_static sets its own supply of 1.14 V, and its MIM capacitors carry no current at DC, so ff_hot_high repeats ff_hot_low and the bcs and wcs crossings repeat ss_hot and ff_cold for it. The pump bench keeps the presets, disabled, on c1, and their leakage of 4 to 6 nA at the fast and hot crossings is in these errors. Both benches feed ibias with a fixed 4 µA, so the spread of vbg at the crossings (doc/failures/bias-vbg-crossings.md) is not in these currents.

The up source leaves saturation at 0.90 V at the hot corners (-49 mV at ss_hot). The sink's cascode switch at 0.65 V sits 30 to 141 mV below saturation at every corner and crossing except ss_cold. This is already so at the sign-off corner ss_hot, and the crossings do not make it worse. The servo on the up current holds the match regardless.

## After the presets change

Once the presets ladder amplifier was cascoded, the pump bench failed its operating point at ss_cold again with itl1 = 500 (`signoff run signoff/cases.toml`, row pump_slow_cold). The same generated deck run by hand converged with itl1 = 2000 and gave 6.58, 5.40 and 11.63 ps, so the bench now uses 2000. Gmin steps of 100 did not help.
