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

benches/lockdet.sp drives two copies of refbuf, pfd and lockdet from the same 50 MHz reference. In one copy the divider source runs 50 ps a cycle slower than the reference and in the other 50 ps a cycle faster, so the up pulses of the first and the dn pulses of the second widen from about 0.45 ns in 50 ps steps over 40 cycles. up and dn are loaded with the pump's NAND inputs, and wide with a standard-cell input. benches/lockdet_post.py measures each pulse at half supply and reads wide 0.2 ns either side of the next rising edge of ref. It fails when wide moves inside that window, when the flags are not ordered by width, or when the sweep does not reach both sides of the threshold. The threshold is halfway between the widest pulse passed and the narrowest flagged, so it is known to ±25 ps. threshold_ns is the larger of the up and dn thresholds.

## Results

Schematic, from `signoff sim signoff/coreclock.toml lockdet --corner CORNER`, each run in its own output folder.

| corner | threshold_up_ns | threshold_dn_ns | threshold_ns |
|---|---|---|---|
| tt | 0.913 | 0.906 | 0.913 |
| ss_hot | 1.331 | 1.346 | 1.346 |
| ff_cold | 0.673 | 0.668 | 0.673 |

The sequencer declares lock only after a count window in which wide stayed low, and takes loss of lock as soon as it sees wide (doc/sequencer.md). Because the threshold stays below 1.5 ns at every corner, every PFD pulse of 2 ns or more raises wide.
