# Pump bench zero search was slow and biased

The detector-and-pump bench spent 240 to 350 s of CPU a corner, so the 20-sample mismatch run alone took over an hour on one core. Each of its three cases ran thirteen reference cycles, four to settle and nine to sweep div from -150 to +150 ps, and every run repeated the static sweeps of current, match and headroom. Three faults were found while cutting it down.

- The detector's operating point can leave up asserted. Until the first div edge resets it, the pump drives its full current into the filter, which at 0.89 V put 20 to 25 fC into the first cycle and took four more cycles to settle. This is why the bench needed four settling cycles.
- The zero came from a line fitted through four points 37.5 ps apart, but the charge curve bends (its slope rises by about 15 % over 75 ps at code 76). At tt the fit put the zero 1.6 ps below that of a 5 ps sweep.
- A cycle's charge depends on the offset of the cycle before it. With div stepped by 25 ps every cycle the zero at code 32 moved by about 0.9 ps in a mismatch sample, against runs held at one offset.

## Fix

- hold stays high through the first edge pair and is released mid-cycle, so the pump starts from a reset detector. One cycle then settles the charge to within 0.0015 fC.
- Each run has five cycles. The third is measured at the low end of a 20 ps bracket around an estimate and the fifth at the high end, and each measured cycle follows one at its own offset. The zero is taken on the line between the two points. When it falls outside the bracket, the run is repeated around it, at most twice.
- The estimate is zero for code 76 at 0.75 V, the result of that case for code 76 at 0.89 V, and 1.7 times the worse of the two for code 32.
- The static sweeps moved to their own deck (benches/pump_static.sp, bench pump_static), because no row judges them.

Across a 20 ps bracket the line leaves under 0.2 ps at code 32. In mismatch sample 7 at code 32 and 0.89 V the bench gave 34.9 ps, where two ngspice runs of the same draw held at 33.5 and 35.3 ps put the zero at 34.5 ps. The step control is unchanged (cpump-bench-timestep.md).

## Results

Signed static phase error at tt on the schematic, before (the tt run of the old bench's mismatch run) and after (`signoff sim signoff/coreclock.toml pump --corner tt --samples 20`). A sweep in 5 ps steps put the first case at -3.0 ps.

| case | before (ps) | after (ps) |
|---|---|---|
| code 76 at 0.75 V | -4.59 | -3.13 |
| code 76 at 0.89 V | -3.90 | -2.32 |
| code 32 at 0.75 V | -5.62 | -4.34 |

One nominal run now takes 117 s of CPU at tt (ngspice alone, the same deck, with about 12 other processes on the eight cores). The 20-sample run took 46.8 min of CPU in all, and its worst sample is 17 at 46.3 ps (code 32). Samples needed one or two runs a case.

The kit's mismatch draws depend on the deck's netlist, and the old deck also held a second pump instance for the static sweeps. Sample N of this bench is therefore not sample N of the old one (sample 1 moved from -18.1 to 41.5 ps at code 32, far more than any change of method), so the drop of the worst sample from 69.1 to 46.3 ps comes from a new draw and not from a repair. The code 32 errors of the new draw have a sigma of 21.7 ps, so another draw of 20 can well exceed 50 ps.
