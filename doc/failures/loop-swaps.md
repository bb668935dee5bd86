# Loop: behavioural closure and block swaps

The loop was first closed at tt on behavioural stand-ins (benches/standins.sp, bench only) and then moved to transistors one group of blocks at a time with `python3 benches/loop_swaps.py STAGE`. Each stage keeps the earlier swaps. Figures are from those runs (standalone ngspice, tt, 1.2 V, N = 20, band and code of the loop bench at the time).

| stage | blocks on transistors | locked | settling (µs) | final error (ps) | CPU (s) |
|---|---|---|---|---|---|
| behavioural | none | 1 | 2.40 | 13 | 23 |
| detector | refbuf, pfd | 1 | 2.40 | 23 | 500 |
| pump | + cpump, bias | 1 | 2.42 | 39 | 996 |
| filter | + lpf, presets | 1 | 2.78 | 46 | 1291 |
SWAP_ROWS

Two things broke on the way, both in the bench rather than the IP:

- The first behavioural closure ran away with vctrl falling to 0.35 V. The start voltages were given as `.ic` values with parameter expressions, which ngspice dropped, so vctrl started at 0 V with the ring below its range. The bench now holds C1 at the low preset through the presets block until release, which is also what the sequencer does.
- With the transistor pfd in place the operating point failed on a singular matrix at the stand-in ring's phase node, a current source into a capacitor with no DC path. The phase is now integrated by an XSPICE integrator with an initial value, which defines the node at DC.
