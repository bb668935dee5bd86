# Loop: behavioural closure and block swaps

The loop was first closed at tt on behavioural stand-ins (benches/standins.sp, bench only) and then moved to transistors one group of blocks at a time with `python3 benches/loop_swaps.py STAGE`. Each stage keeps the earlier swaps. Figures are from those runs (standalone ngspice, schematic, tt, 1.2 V, N = 20), with the reference delayed by 2 ns at the start of the run and times counted from there. The first four stages ran with icode 59 and the later ones with icode 55; the behavioural ring ignores the band.

| stage | blocks on transistors | locked | settling (µs) | final error (ps) | CPU (s) |
|---|---|---|---|---|---|
| behavioural | none | 1 | 2.40 | 13 | 23 |
| detector | refbuf, pfd | 1 | 2.40 | 23 | 500 |
| pump | + cpump, bias | 1 | 2.42 | 39 | 996 |
| filter | + lpf, presets | 1 | 2.78 | 46 | 1291 |
| divider | + divchain, div23, prescaler | 1 | 2.18 | 18 | 3092 |
| div2 | + div2 | 1 | 2.42 | 27 | 3001 |
| regulator, first run | + regulator | 0 | none | −4410 | 3291 |
| regulator, stand-in ring loaded | + regulator | 1 | 2.45 from release | 35 | 3337 |
| whole loop | + ring, lvlshift, outbuf | 1 | 2.38 | 28 | 2342 |

The last two stages of the script (oscillator, then output) were not run apart. The whole transistor deck was run in their place with `signoff sim signoff/coreclock.toml loop --corner tt` at band 5 and icode 55, which is the last row.

Three things broke on the way, all in the bench rather than the IP:

- The first behavioural closure ran away with vctrl falling to 0.35 V. The start voltages were given as `.ic` values with parameter expressions, which ngspice dropped, so vctrl started at 0 V with the ring below its range. The bench now holds C1 at the low preset through the presets block until release, which is also what the sequencer does.
- With the transistor pfd in place the operating point failed on a singular matrix at the stand-in ring's phase node, a current source into a capacitor with no DC path. The phase is now integrated by an XSPICE integrator with an initial value, which defines the node at DC.
- The regulator stage did not lock: vctrl fell to 0.65 V while the ring stayed fast. The stand-in ring drew no current from the rail, so the PMOS pass device, which can only source current, could not pull the rail down after the preset release. The stand-in now carries the ring's mean current of about 4 mA as a 200 Ω load, and the stage was run again (figures from release, reference 2 ns ahead of the first divider edge after it).
