# Bias: start-up device held the core in a wrong state

The first start-up device of the threshold reference pulled pg straight to vss while st was high. At tt and ff_cold it took all of the mirror current itself, so na stayed near 0.12 V, xnsd never pulled st down, and the mirror sat fully on with ibias_cp at 18 uA instead of 4 uA. ss_hot happened to start correctly, which hid the fault in a single-corner run.

## Fix

xnst now runs from pg into na, so its current flows through R1 and lifts the gate of xn1. Once na passes about 0.25 V, xnsd pulls st low and xnst turns off. The bias bench measures the start-up from en at every corner (bias_startup_ns).
