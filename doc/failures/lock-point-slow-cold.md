# Lock point above the pump's and the regulator's headroom at the slow and cold crossing

At ss, -40 °C, 1.14 V with wcs passives (ss_cold), calibration locked the loop at 0.97 to 1.05 V on vctrl, 0.09 to 0.17 V below VDD. The pump's up source left saturation there, so the loop settled with an fb offset, and the regulator's pass device lost its headroom, so the supply ripple reached the rail.

## Cause

vbg was the gate-source voltage of one NMOS (xn1) scaled by R_b/R1, so it followed the NMOS threshold: 0.748 V at ss_cold against 0.618 V at tt. The presets are taps of vbg, so the middle one sat at 1.005 V, and the band search locks within half a band step of it. The sign-off corners pair slow with hot and fast with cold, where the two threshold shifts cancel, so no row saw it. The crossing runs of the pump took 0.75 and 0.89 V with an ideal 4 µA bias, not the lock voltage that the presets give with the bias cell.

## Bench

benches/lock_point.py measures presets, regulator and ring at the corner, runs the sequencer's band search and gain step (coreclock/calibration.py) on those counts for N = 12 to 20, and takes the pump's static phase error and the supply ripple at the highest lock voltage (`--point lowest` takes the lowest). The pump deck has refbuf, pfd, cpump, bias, lpf and presets off, and the ripple deck bias, the held pump, lpf, presets off, regulator, ring, lvlshift, div2 and outbuf; ring, lvlshift and div2 are their extraction. The rows lock_point_static_phase_error (at most 50 ps) and lock_point_supply_ripple (at most 12 ps p-p) hold it at ss_cold in signoff/cases.toml.

Every lock_point figure below is `signoff sim build/scratch/cross.toml lock_point --corner CORNER --samples 0`, a scratch configuration of kind models with the sign-off corners and the crossings of doc/crossings.md as corners and no rows that gate, not committed.

| run | vbg | presets (V) | highest lock: N, band, code, vctrl | static phase error | up source Vsd | ripple | rail |
|---|---|---|---|---|---|---|---|
| ss_cold, threshold reference | 0.748 V | 0.917, 1.005, 1.105 | 14, 1, 66, 1.049 V | 84.7 ps | 85 mV | 54.4 ps p-p | 1.040 V |
| ss_cold, threshold-difference reference | 0.567 V | 0.696, 0.762, 0.827 | 20, 7, 43, 0.791 V | 9.78 ps | 335 mV | 9.75 ps p-p | 0.788 V |

## Mend

bias now takes vbg from the difference of a PMOS and an NMOS threshold (circuits/bias.sp): c is the source-gate voltage of xpr, a PMOS fed by 0.29 of the core current, and the follower xn1 puts c less its own gate-source voltage across R1. Slow and fast devices move both thresholds the same way. The sizes of xpr, xn1 and xp1 were chosen with hand-run operating points of the bias cell and the presets' ladder (ngspice decks on the kit's models, outside signoff) at tt, ss_hot, ff_cold and the five crossings at their supplies. The middle tap then spans 0.759 to 0.843 V over the eight corners and crossings, against 0.575 to 1.005 V before.

Bias bench, `signoff sim CONFIG bias --corner CORNER`, schematic. Its start-up figure is the last rise through 99% of the final vbg, so it does not see an overshoot; the model bench's start-up deck (benches/model/startup.sp) holds vbg to ±1% and C1 to ±0.1% of the middle preset, and is the one the start-up margin rests on.

| corner | vbg at the corner's VDD | middle tap | bias bench start-up | vbg move 1.14 to 1.26 V | off current |
|---|---|---|---|---|---|
| tt | 0.6209 V | 0.8326 V | 57 ns (261 before) | 0.98% (0.49) | 7.0 nA |
| ss_hot | 0.5833 V | 0.7828 V | 79 ns (371) | 0.95% (0.44) | 81 nA (123) |
| ff_cold | 0.6284 V | 0.8430 V | 42 ns (218) | 0.92% | 2.3 nA |
| ss_cold | 0.5665 V | 0.7586 V | 63 ns (211) | 1.18% (0.71) | 0.09 nA |
| ff_hot_low | 0.6013 V | 0.8103 V | 267 ns (459) | 2.16% (1.38) | 785 nA (1124) |
| ff_hot_high | 0.6064 V | 0.8175 V | 53 ns | 0.53% | 831 nA |
| ss_hot_bcs | 0.5976 V | 0.8015 V | 349 ns | 1.09% | 81 nA |
| ff_cold_wcs | 0.6007 V | 0.8060 V | 44 ns | 0.86% | 2.3 nA |

The bench holds en at the corner's VDD while it sweeps VDD, so at ff_hot_low en sits 0.12 V under VDD at the top of the sweep, and the enable inverter's leakage adds to the move there; ff_hot_high sweeps the same range with en at 1.26 V.

The supply move at the sign-off corners is about twice the old one, and stays under the architecture's 1%. Icp is 3.96, 3.36 and 4.46 µA at tt, ss_hot and ff_cold (3.94, 3.39 and 4.25 before), and its ratio to vbg is as before, so the gain step's constant holds.

Mismatch, 20 samples with fixed seeds at tt (`signoff sim build/scratch/cross.toml bias --corner tt`, with a scratch row of samples = 20 on bias_vbg_120_v): vbg 0.6058 to 0.6290 V, sigma 6.3 mV (1.0%), against 3.6 mV (0.58%) for the threshold reference in the same run of its own netlist; the middle tap's sigma, which adds the presets' own offsets, is 11.3 mV against 12.2 mV. vbg is 3.5 times the 0.17 V across R1, so each millivolt between xpr and xn1 moves it by about 0.6%.

Start from a supply ramp of 0 to the corner's VDD in 5 µs with en tied to vdd, by hand on the bias bench's deck at tt, ss_hot, ss_cold and ff_hot_low: vbg reaches its operating point at every one. With en high, st rests at 47 to 86 mV, and xnst leaks at most 1 nA into R1 (ff, 125 °C).

## Tries that were not kept

1. A threshold-difference core with self-cascoded PMOS mirrors (a short wide device over each long one). Its copies did not scale with width: widening the vbg copy by 17% lowered vbg, because the short top devices ran at different drain voltages in the diode and the copies.
2. Plain mirrors at L = 8 µm for supply rejection: 0.8% move, but the 5 pF on pg and the small current of xp1 made the start 1.0 µs at tt and 1.9 µs at ss_hot by the bias bench, against a 960 ns wait.
3. xpr at 0.618 µm and xp1 at 0.073 of the core current, with a strong kick (xnst 2 µm by 1 µm). Its operating points were the best balanced (middle tap 0.768 to 0.828 V over the eight), and the lock_point rows held at ss_cold (9.40 ps, 10.23 ps p-p), but the clean-clone CI of d8a7c66 failed startup_margin at ss_hot with −63.7 ns (bias within 1% at 558 ns, C1 within 0.1% at 1024 ns, against 370 and 943 ns before). xpr's transconductance of 3 µS against the gates on c made the core settle with a time constant of about 200 ns, measured from a 20 nA kick into c at the operating point, and the kick lifted vbg to 1.0 V first. Four times the current in xpr and xp1 at the same density brings the time constant to 116 ns at ss_hot, and a kick a quarter as strong keeps the overshoot to 0.80 V; on the model bench's start-up deck this gives C1 within 0.1% at 616, 912 and 452 ns at tt, ss_hot and ff_cold (hand runs of the CI's generated decks with the new cell).

The lock points at the other corners and crossings are in doc/crossings.md.
