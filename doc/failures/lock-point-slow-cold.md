# Lock point above the pump's and the regulator's headroom at the slow and cold crossing

At ss, -40 °C, 1.14 V with wcs passives (ss_cold), calibration locked the loop at 0.97 to 1.05 V on vctrl, 0.09 to 0.17 V below VDD. The pump's up source left saturation there, so the loop settled with an fb offset, and the regulator's pass device lost its headroom, so the supply ripple reached the rail.

## Cause

vbg was the gate-source voltage of one NMOS (xn1) scaled by R_b/R1, so it followed the NMOS threshold: 0.748 V at ss_cold against 0.618 V at tt. The presets are taps of vbg, so the middle one sat at 1.005 V, and the band search locks within half a band step of it. The sign-off corners pair slow with hot and fast with cold, where the two threshold shifts cancel, so no row saw it. The crossing runs of the pump took 0.75 and 0.89 V with an ideal 4 µA bias, not the lock voltage that the presets give with the bias cell.

## Bench

benches/lock_point.py measures presets, regulator and ring at the corner, runs the sequencer's band search and gain step (coreclock/calibration.py) on those counts for N = 12 to 20, and takes the pump's static phase error and the supply ripple at the highest lock voltage (`--point lowest` takes the lowest). The pump deck has refbuf, pfd, cpump, bias, lpf and presets off, and the ripple deck bias, the held pump, lpf, presets off, regulator, ring, lvlshift, div2 and outbuf; ring, lvlshift and div2 are their extraction. The rows lock_point_static_phase_error (at most 50 ps) and lock_point_supply_ripple (at most 12 ps p-p) hold it at ss_cold in signoff/cases.toml.

Every figure below is `signoff sim build/scratch/cross.toml lock_point --corner CROSSING` (or lock_point_low, the same bench with `--point lowest`), a scratch configuration of kind models with the corners of doc/crossings.md and no rows, not committed.

| run | vbg | presets (V) | highest lock: N, band, code, vctrl | static phase error | up source Vsd | ripple | rail |
|---|---|---|---|---|---|---|---|
| ss_cold, threshold reference | 0.748 V | 0.917, 1.005, 1.105 | 14, 1, 66, 1.049 V | 84.7 ps | 85 mV | 54.4 ps p-p | 1.040 V |
| ss_cold, threshold-difference reference | 0.581 V | 0.714, 0.781, 0.848 | 14, 5, 40, 0.802 V | 9.40 ps | 325 mV | 10.23 ps p-p | 0.800 V |

## Mend

bias now takes vbg from the difference of a PMOS and an NMOS threshold (circuits/bias.sp): c is the source-gate voltage of xpr, a PMOS in weak inversion fed by a small copy of the core current, and the follower xn1 puts c less its own gate-source voltage across R1. Slow and fast devices move both thresholds the same way. The sizes of xpr, xn1 and xp1 were chosen with hand-run operating points of the bias cell and the presets' ladder (ngspice decks on the kit's models, outside signoff) at tt, ss_hot, ff_cold and the five crossings at their supplies, then checked on the 27 points of three processes, three temperatures and three passive corners at 1.14 and 1.26 V. The middle tap then spans 0.768 to 0.828 V over the eight corners and crossings, against 0.575 to 1.005 V before, and 0.747 to 0.851 V over the 27 points. xnsd, the start-up's sense device, is long and narrow so that the kick lasts until c is near its working level; with a short one the core crept up on the small current of xp1 and took 0.74 to 1.1 µs.

Bias bench, `signoff sim CONFIG bias --corner CORNER`, schematic:

| corner | vbg at the corner's VDD | middle tap | start-up | vbg move 1.14 to 1.26 V | off current |
|---|---|---|---|---|---|
| tt | 0.6178 V | 0.8285 V | 49 ns (261 before) | 0.96% (0.49) | 7.5 nA |
| ss_hot | 0.5994 V | 0.7999 V | 64 ns (371) | 0.93% (0.44) | 88 nA |
| ff_cold | 0.5946 V | 0.8010 V | 37 ns (218) | 0.88% | 2.3 nA |
| ss_cold | 0.5847 V | 0.7780 V | 55 ns (211) | 1.17% (0.71) | 0.09 nA |
| ff_hot_low | 0.5680 V | 0.7682 V | 49 ns (459) | 2.54% (1.38) | 840 nA (1124) |
| ff_hot_high | 0.5743 V | 0.7754 V | 43 ns | 0.53% | 889 nA |
| ss_hot_bcs | 0.6099 V | 0.8131 V | 61 ns | 1.05% | 88 nA |
| ff_cold_wcs | 0.5726 V | 0.7715 V | 40 ns | 0.83% | 2.3 nA |

The bench holds en at the corner's VDD while it sweeps VDD, so at ff_hot_low en sits 0.12 V under VDD at the top of the sweep, and the enable inverter's leakage adds to the move there; ff_hot_high sweeps the same supply range with en at 1.26 V.

The supply move at the sign-off corners is about twice the old one, but stays under the architecture's 1%. Icp is 3.92, 3.42 and 4.19 µA at tt, ss_hot and ff_cold (3.94, 3.39 and 4.25 before), and its ratio to vbg is as before, so the gain step's constant holds.

Mismatch, 20 samples with fixed seeds at tt (`signoff sim build/scratch/cross.toml bias --corner tt --samples 20`, with a scratch row of samples = 20 on bias_vbg_120_v): vbg 0.5958 to 0.6315 V, sigma 9.7 mV (1.6%), against 3.6 mV (0.58%) for the threshold reference in the same run of its own netlist; the middle tap's sigma, which adds the presets' own offsets, is 15.6 mV against 12.2 mV. vbg is 3.9 times the 0.16 V across R1, so each millivolt between xpr (0.618 by 4 µm) and xn1 moves it by about 0.6%. A larger xpr (1.236 by 8 µm) was tried on the operating points and pulled ss_hot 5.7% under tt, against 3.0% now, so it was not kept.

Start from a supply ramp of 0 to the corner's VDD in 5 µs with en tied to vdd, by hand on the bias bench's deck at tt, ss_hot, ss_cold and ff_hot_low: vbg reaches its operating point at every one. With en high, st rests at 52 to 103 mV, and xnst leaks at most 11 nA into R1 (ff, 125 °C), 0.3% of the core current.

## Tries that were not kept

1. A threshold-difference core with self-cascoded PMOS mirrors (a short wide device over each long one). Its copies did not scale with width: widening the vbg copy by 17% lowered vbg, because the short top devices ran at different drain voltages in the diode and the copies. Dropped for plain mirrors.
2. Plain mirrors at L = 8 µm for supply rejection: 0.8% move, but the 5 pF on pg and the small current of xp1 made the start 1.0 µs at tt and 1.9 µs at ss_hot, against a 960 ns wait. The adopted cell has L = 4 µm mirrors at half the width and the long start-up sense.

The lock points at the other crossings are in doc/crossings.md.
