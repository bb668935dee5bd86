# Regulator: margin and supply rejection with the ring's real load

The regulator bench used to load the rail with one straight-line fit of the ring current at ff_cold and drive vref from 50 ohm. Both choices flattered the design. The bench now measures the ring's current and conductance (ring, lvlshift and div2 on a driven rail, bands 0 and 7, at 0.76, 0.82 and 0.88 V) and loads the regulator with them while vref comes through the loop filter itself.

The measured load hardly depends on the band (within 2%), but it moves strongly with corner and rail.

| corner | load at 0.76 V | load at 0.88 V |
|---|---|---|
| ss_hot | 1.63 mA, 7.9 mS | 2.78 mA, 10.8 mS |
| ff_cold | 2.77 mA, 13.9 mS | 4.78 mA, 19.0 mS |

These come from the regulator bench (`signoff sim signoff/coreclock.toml regulator --corner ss_hot` and `--corner ff_cold`), on the schematic.

## What failed

The bench itself, run on the old sizes through a scratch configuration at ss_hot, gave 58.3° of phase margin, 22.9 MHz of closed-loop bandwidth and 1.58 dB of peaking, and exited with a failure. Scratch AC runs of the regulator alone (same loads and filter, schematic) gave the other corners:

| corner, load | phase margin | bandwidth | PSR at 40 MHz |
|---|---|---|---|
| ss_hot, 1.63 mA at 0.76 V | 58.2° | 22.9 MHz | -35.7 dB |
| tt, 3.8 mA at 0.88 V | 69.4° | 47.4 MHz | -29.7 dB |
| ff_cold, 4.78 mA at 0.88 V | 68.9° | 77.9 MHz | -28.6 dB |

Two faults are in this table.

- The crossover scales with the pass device's gm, so the lightest load (ss_hot, bottom of the window) sits too close to the compensation zero near 12 MHz.
- The supply rejection was worse than the bench had shown. Both drains of the input pair follow vdd, and the pair's gate capacitance couples that ripple into vref. Through 4.5 kohm and C2, vref carried 24 mV for 1 V on vdd at 40 MHz (ff_cold, 5 mA, with the second attempt below), and the regulator copied it to the rail. With a stiff vref the same case read -34.2 dB instead of -29.2 dB.

## Attempts that did not work

Each was run as a scratch AC deck at the corners' loads.

- C_z doubled alone (about 180 pF). The margin at 1.58 mA in ss_hot rose to 73°, but the bandwidth fell to 17 MHz.
- R_z and C_z both doubled. ss_hot passed (78°, 25.7 MHz at 1.6 mA), but at 5 mA in ff_cold the margin fell to 59.3° and the PSR stayed at -29.9 dB. R_z with the pass gate capacitance gives a pole near 150 MHz, close to the 130 MHz crossover there.
- A 1 mA bleed from the rail. The margin at 1.58 mA in ss_hot reached only 61.9°, for 1.2 mW more. It was dropped.
- A longer pass device (3600/0.39 um). The gate pole moved down and the margin in ff_cold fell to 47 to 59°.
- A 3.6 mA tail with R_z at 210 ohm and the old mirror. It passed at vref 0.76 V, but the full bench at ss_hot gave 22 mV of copy error and -21.7 dB at vref 0.88 V. The larger tail and mirror voltages left the pair without headroom at the top of the window.
- A 2.4 mA tail with R_z at 270 ohm and the fix's other sizes. It passed the bench at tt, ss_hot and ff_cold, but at the fast and hot crossing with VDD 1.14 V (ff, 125 °C) the PSR at vref 0.88 V was -29.5 dB. There the heaviest load (4.45 mA) runs the pass device with little Vsd to spare, and the gate's residual ripple is larger with the higher R_z.

## Fix

- Input pair halved to 120 um, which halves the ripple coupled into vref.
- Tail raised from 1.6 to 2.8 mA and R_z from about 150 to 230 ohm, for a crossover above 25 MHz at 1.6 mA.
- C_z doubled to about 180 pF (32 units), which puts the zero near 4 MHz.
- Mirror widened to 1080 um so that the pair keeps its headroom at vref 0.88 V in ss_hot.
- Pass device narrowed from 2400 to 2000 um. Its gm times the gate's residual ripple dominates the PSR, and the heaviest load in ss_hot is 2.8 mA, not the 5 mA it was sized for.

The rail decap stays at about 450 pF. The extra C_z is 8000 um2 of PMOS gate, and the extra tail current costs about 1.4 mW at 1.2 V.

## Result

Every figure below is the worst over bands 0 and 7 and vref 0.76, 0.82 and 0.88 V, with headroom taken at vref 0.90 V and VDD 1.14 V. They come from the regulator bench on the schematic, `signoff sim signoff/coreclock.toml regulator --corner CORNER`. The two crossings ran the same bench through a scratch configuration (wcs passives with ss, bcs with ff).

| corner | ring load | phase margin | bandwidth | copy error | PSR at 40 MHz | noise at 10 MHz | pass headroom |
|---|---|---|---|---|---|---|---|
| tt | 2.04 to 3.56 mA | 73.6° | 45.7 MHz | 6.4 mV | -33.2 dB | 2.56 nV/√Hz | 78 mV |
| ss_hot | 1.63 to 2.78 mA | 78.3° | 25.4 MHz | 9.2 mV | -33.0 dB | 3.43 nV/√Hz | 50 mV |
| ff_cold | 2.77 to 4.78 mA | 67.1° | 76.3 MHz | 4.4 mV | -32.2 dB | 2.05 nV/√Hz | 95 mV |
| ff, 125 °C, 1.14 V | 2.77 to 4.45 mA | 79.9° | 27.6 MHz | 5.8 mV | -30.6 dB | 3.41 nV/√Hz | 39 mV |
| ss, -40 °C, 1.14 V | 1.47 to 2.93 mA | 69.2° | 56.9 MHz | 6.2 mV | -34.2 dB | 2.15 nV/√Hz | 110 mV |

Note that the margins are thin in two places. The bandwidth in ss_hot is 1.6% above 25 MHz, and the PSR at the fast and hot crossing is 0.6 dB inside -30 dB.

