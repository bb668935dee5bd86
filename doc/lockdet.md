# Lock detector

lockdet (circuits/lockdet.sp) tells the sequencer whether the PFD has produced a pulse wider than about 1 ns. A NOR of up and dn goes low for the length of each PFD pulse, and a line of six kit inverters delays it. A second NOR goes high only while both the pulse and its delayed copy are on, so it fires only for a pulse that outlasts the line. That sets a NOR latch, which therefore samples the pulse at the end of the delay.

The result is handed to the sequencer on the reference clock. A master-slave flop, open to the latch while ref is high, moves the latch state to wide on the falling edge of ref. A clear pulse of about 0.5 ns then empties the latch. It starts three gates after the master has closed, so the flop keeps the cycle's result (doc/failures/lockdet-clear-pulse.md). In lock the PFD pulses sit near the rising edge of ref, half a cycle away from the hand-over.

The line is five long-channel stages (L = 0.5 µm) and one at L = 0.26 µm, which trims it to about 0.92 ns at tt so that ss_hot and ff_cold sit inside 0.6 to 1.5 ns with similar margins.

## Ports

| port | direction | level | function |
|---|---|---|---|
| up | in | vdd | pfd up, shared with the pump |
| dn | in | vdd | pfd dn, shared with the pump |
| ref | in | vdd | refclk, the buffered reference |
| wide | out | vdd | high for one reference cycle, from the falling edge of ref after a pulse on up or dn wider than the threshold to the next falling edge, and low otherwise; it moves only on falling edges of ref, so the sequencer samples it at the next rising edge; unknown until the second falling edge of ref after power-up |
| vdd, vss | supply | | |

A pulse is judged by the wide value at the first rising edge of ref after the pulse has ended. A pulse that spans a falling edge of ref, which happens only far out of lock, is flagged on the next cycle, because the latch sets again once the clear pulse has ended.

## Bench

benches/lockdet.sp drives two copies of refbuf, pfd and lockdet from the same 50 MHz reference. In one copy the divider edge comes late and in the other early, and it moves towards the reference edge by a fixed slip every cycle, so the up pulses of the first copy and the dn pulses of the second narrow from cycle to cycle. up and dn are loaded with the pump's NAND inputs, and wide with a standard-cell input.

The deck makes two runs, and the first two pulses of each are not judged because the flop has not yet seen a whole cycle:

- The coarse run slips 200 ps a cycle and judges six pulses from about 1.55 down to 0.55 ns, which covers the 0.6 to 1.5 ns range. Its time step is limited to 50 ps.
- The deck then reads wide in every cycle of the coarse run and finds the narrowest pulse flagged in each copy.
- The fine run slips 50 ps a cycle and places three pulses 50, 100 and 150 ps below that pulse. Its time step is limited to 20 ps, because a 50 ps limit moves a pulse a few ps from the threshold to the other side (doc/failures/lockdet-bench-timestep.md).

benches/lockdet_post.py measures each pulse of both runs at half supply and reads wide 0.2 ns either side of the next rising edge of ref. It fails when wide moves inside that window, when the flags of both runs together are not ordered by width, when the pulses do not reach both sides of the threshold, or when the pulses either side of it are more than 60 ps apart. The threshold is halfway between the widest pulse passed and the narrowest flagged, so it is known to ±30 ps. threshold_ns is the larger of the up and dn thresholds.

## Results

Schematic, from `signoff sim signoff/coreclock.toml lockdet --corner CORNER`, each corner in its own output folder, with 50 fF on each ref_in as in the loop benches. The CPU time is the user time of the whole `signoff sim` run, ngspice and post script, on a machine loaded by other runs.

| corner | threshold_up_ns | threshold_dn_ns | threshold_ns | CPU time (s) |
|---|---|---|---|---|
| tt | 0.913 | 0.909 | 0.913 | 45 |
| ss_hot | 1.329 | 1.351 | 1.351 | not recorded |
| ff_cold | 0.674 | 0.672 | 0.674 | not recorded |

Without the 50 fF the same bench gave 0.915, 1.348 and 0.677 ns, all within 3 ps of these.

The earlier bench swept 38 pulses in one run with a 20 ps step limit and took 282 s at tt. It gave 0.913 and 0.906 ns at tt, 1.331 and 1.346 ns at ss_hot and 0.673 and 0.668 ns at ff_cold. Every figure above lies within 4 ps of these. Where it differs, the threshold lies between the widest fine pulse and the narrowest coarse pulse flagged, and the coarse run measures that pulse a few ps wider.

The sequencer declares lock only after a count window in which wide stayed low, and takes loss of lock as soon as it sees wide (doc/sequencer.md). Because the threshold stays below 1.5 ns at every corner, every PFD pulse of 2 ns or more raises wide.
