# Bias: reference stayed on with en low inside the whole IP

With en low the bias bench read under 0.13 uA, but the power-down bench of the whole IP read 662 uA at tt. In that deck the operating point had found a second state of the reference: xp1 on, nd1 at 1.19 V, and xn2 fully on, pulling pg down to 0.34 V against the 1 um xpoff. The minimum pull-up and pull-down were too weak for a loop with that much gain.

## Fix

xnd1off now grounds nd1 with en low as well, which turns xn2 off and breaks the loop. The bias bench alone did not show this state because its operating point started from a different guess, so the power-down bench (benches/powerdown.sp) is the run that covers it.

## Open

The power-down bench starts from zero (no operating point converges with every block off) and runs 1.5 us. At ff_cold the transient still stops with a time step too small. The level shifter and the clock chain, not the bias, draw most of the power-down current (doc/failures/powerdown-clock-chain.md).
