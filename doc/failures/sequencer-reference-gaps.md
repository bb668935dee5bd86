# Sequencer: short reference gaps corrupt the calibration

lor needs 16 tick edges without a reference edge, about 30 reference cycles at N = 16. A shorter gap stops the sequencer's clock while the prescaler keeps counting, so the window in hand runs for the gap's length more and counts too many edges, with nothing flagged.

The logic case reference_gaps ran on the RTL of 736fa1f (bench of commit 71e6f5a, model, N = 16). Gaps of 1, 2, 4, 8, 16 and 24 cycles, 30 cycles into the middle-preset gain window, gave pump codes 49, 46, 40, 30, 19 and 13 against 51, with lor never set and lock declared. A 12-cycle gap in the first search window gave band 3 against 4.

## Fix

ref_monitor counts both edges of tick in Gray code, and count_window takes the largest number of tick edges in one reference cycle of each window. One cycle can see at most one edge more than the window's mean, so a cycle that saw more spanned a missing reference edge. Such a window is counted again, and the sticky lor bit is set. The same case then gives band 4 and code 51 for every gap of 2 cycles or more. A one-cycle gap passed unseen and gave 49, which is the residual error of the check, about 4% for one missed edge (doc/sequencer.md, Reference gaps).
