# Start-up sequencer

The sequencer (rtl/sequencer.sv, not written yet) is clocked by the buffered reference and brings the loop up after reset release. This note holds the rules that the RTL must follow. Each rule comes from a failing case found by reading the plan, and each case stands in signoff/pending until the RTL and its cocotb bench exist.

## Sequence

1. Bias, regulator and the low preset come up from reset release itself, without the reference, so that the ring runs and a missing reference can be seen. Wait 48 reference cycles.
2. Band search at the low preset: a binary search over band[2:0] for the fastest band whose div2 count over 32 cycles is at most 16·N.
3. Gain: counts at the low, middle and high presets, each after a 20-cycle settle. icode = round(K·N/s), with s the local slope of the parabola through the three counts at the target count.
4. Return to the low preset, settle 20 cycles and release the pump.
5. Lock and loss of lock, as below.

## Rules

- **Loss of reference.** The detector is clocked by the prescaler's tick output, an always-running divide-by-16 of div2 that no enable or clear stops. It sets lor after 16 tick edges with no reference edge, at power-up with no reference and between count windows alike. lor tristates the pump through hold and drives the lor pin. Note that locked must be cleared through the same path, because its own register has no clock while the reference is missing.
- **Lock count.** A 64-cycle count of 32·N ± 1 div2 edges is accepted for lock, because an edge that falls inside the few tens of picoseconds by which the reference-clocked window differs from 1280 ns would otherwise give 32·N ± 1 for ever while the loop holds that phase. The PFD pulse test (every pulse narrower than 1 ns) applies over the same 64-cycle window, so a real frequency error is still refused.
- **Gain count length.** Each of the three gain counts runs over at least 168 reference cycles of div2 edges, because a count of about 46 edges between taps at N = 12 carries up to 8.7% quantisation error in the parabola's slope against a gain window of ±14%. At 168 cycles the error is 3.3% and the loop-gain sum is 13.9%. The gain step then takes about 19 µs in place of 5 µs, which the lock-time row must still hold.
- **Count read.** Each count window starts with a clr pulse to the prescaler, whose static flip-flops keep the stopped count until it is read. The upper counter bits are read only after en has fallen.

## Registers

| register | bits | function |
|---|---|---|
| ctrl | pd, bypass, band_override_en, restart | power-down, bypass, band override, restart |
| div | p[3:0] | P = 6 to 10; other values are refused and keep the old P |
| band | band[2:0] | band when overridden, else the searched band (read) |
| status | locked, lol, lor, cal_fail, state[3:0], icode[6:0] | lock, loss of lock, loss of reference (sticky until written), no band reaches |
