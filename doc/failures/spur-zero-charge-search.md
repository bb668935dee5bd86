# Zero-charge search missed at ff_cold

The first spur bench placed div on the line through the net charge at offsets of 0 and 30 ps. At ff_cold that put div at 16 ps, where the main run still left -0.38 fC a cycle (about 25 ps of Icp), and the bench stopped on its residual check. Short runs at 0, 10, 16, 20, 30 and 40 ps gave -0.37, -0.08, -0.38, +0.39, +0.28 and +0.26 fC, and at 30 ps the charge also changed from one cycle to the next, so the curve is neither smooth nor monotonic near zero. This is the same bent charge curve that the pump's mismatch run shows (cpump-mismatch-charge-curve.md). We now search with up to four short secant runs, keep the offset with the smallest charge, and add the leftover charge's largest 50 MHz term, Q/(pi C2), to the measured ripple instead of stopping.

The bent curve was the pump runs' step control (cpump-bench-timestep.md), so the bound only covered numerical charge. The spur bench now runs its pump cycles with the pump bench's step control and chgtol=1e-17, finds the zero from one run that steps div from -150 to +150 ps, and repeats the main run, moved by the leftover charge over the swept slope, until less than 0.02 fC a cycle is left. The bound is gone, and the spur comes from the measured ripple alone. At tt and ss_hot the first main run already left under 0.006 fC.

That search still cost 377 to 511 s of CPU a corner, most of it in the thirteen-cycle sweep and the 24-cycle lock runs at chgtol=1e-17. The spur bench now finds the zero as the pump bench does (cpump-bench-zero-search.md), with hold released after the first edge pair and two settled points at the ends of a 20 ps bracket, and takes the lock run at the pump bench's chgtol=1e-16. The lock run has two settling cycles after hold and ten analysed cycles, because the ripple at 50 MHz is the same in every cycle once the pump has settled.
