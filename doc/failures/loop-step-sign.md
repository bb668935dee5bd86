# Loop: the transistor run's ten-cycle sign check fails at tt

The sign check compares the net charge on C1 and C2 over the ten count cycles with the summed phase error, counted from the settling run's final error, where the pump's net charge is zero. Below 125 ps summed (ten edges within the 12.5 ps that the drift bound leaves on the settled error) the comparison is skipped and the phase step alone decides the sign.

The run at tt (`signoff sim signoff/coreclock.toml loop --corner tt --out build/scratch/loop2/loop.tt`, schematic, band 4, icode 65) started 828 ppm slow, with the divider 156 ps early at the first edge. The summed error was +167 ps against a static error of −33.3 ps, but the net charge was −0.27 mV on C2 (about −1.6 fC). The step's charge had the right sign (−16.5 mV), and count, power (8.37 mW) and the step comparison (3.8%) passed. The cause is not found yet. The window starts at the release of hold, 1 ns after the first reference edge, so the release's charge injection falls into it.

At ss_hot the same check passed (summed −250 ps).

## Cause and fix

Two faults of the bench, not of the loop, together hid the correction:

- The charge window ran from reference edge 0 to edge 10. It held the release of hold, 1 ns after edge 0, and it closed on edge 10 before that edge's pump pulse, while the summed error counted edge 10. The window now runs from half a period after edge 0 to half a period after edge 10 (coreclock/lock.py, with a known-answer test of a charge jump at release in tests/test_lock.py).
- The reference was placed on the divider edge, so after the reference buffer's delay the loop started within about 160 ps of its static error, and ten cycles' summed error (+167 ps) was barely above the 125 ps floor. The reference is now placed 400 ps ahead of the divider edge (START_LEAD in benches/loop_bench.py), so the divider starts about 250 ps late.

After the fix, `signoff sim signoff/coreclock.toml loop --corner tt --out build/scratch/loop3/loop.tt` (schematic, band 4, icode 57 from the sequencer run) gave summed error +1525.8 ps, sign_ok 1, count_ok 1, step_error_pct 5.90, power 8.37 mW and locked 1. The run before the window and the start lead were changed did not include the 50 fF on ref_in that the decks now carry (doc/failures/loop-ff-cold-timestep.md).

The phase step later moved to the start of the count cycles, where it sets the sign of their correction, so the reference is now placed at the static error and START_LEAD is gone (loop-step-cost.md).
