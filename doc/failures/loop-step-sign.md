# Loop: the transistor run's ten-cycle sign check fails at tt

The sign check compares the net charge on C1 and C2 over the ten count cycles with the summed phase error, counted from the settling run's final error, where the pump's net charge is zero. Below 125 ps summed (ten edges within the 12.5 ps that the drift bound leaves on the settled error) the comparison is skipped and the phase step alone decides the sign.

The run at tt (`signoff sim signoff/coreclock.toml loop --corner tt --out build/scratch/loop2/loop.tt`, schematic, band 4, icode 65) started 828 ppm slow, with the divider 156 ps early at the first edge. The summed error was +167 ps against a static error of −33.3 ps, but the net charge was −0.27 mV on C2 (about −1.6 fC). The step's charge had the right sign (−16.5 mV), and count, power (8.37 mW) and the step comparison (3.8%) passed. The cause is not found yet. The window starts at the release of hold, 1 ns after the first reference edge, so the release's charge injection falls into it.

At ss_hot the same check passed (summed −250 ps).
