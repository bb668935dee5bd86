# Loop: the settling run is long because of the R·C1 tail

The settling run starts at the middle preset, where band 5 at tt runs about 6.6% fast (rail 0.840 V against a lock rail of 0.807 V from the ring fit). The loop pulls in within 30 cycles, but the phase error then decays with the filter's zero, R·C1 (about 0.8 µs, 38 reference cycles). The lock test asks for a mean error within 50 ps and a drift below 10 ps across its 32-edge window, so the run must go on until the tail is down to about 17 ps at the start of the window.

A partial run at tt (band 5 and icode 55, the tt codes of the ring and pump benches, schematic, stopped by hand after 130 cycles) gave these errors at the divider edges after release:

| cycle after release | phase error (ps) |
|---|---|
| 1 | +895 |
| 11 | −9226 (largest) |
| 60 | −2297 |
| 100 | −1096 |
| 130 | −368 |

From cycle 60 to 130 the error fell by a factor of 6.2, a time constant of 38 cycles. The lock test is then expected to hold after about 280 cycles (5.6 µs), within the run's bound of 400. The 130 cycles took 316 s of CPU with the step limited to 500 ps, on a machine shared with other runs. The step limit is now 1 ns.

The run is not made shorter by releasing nearer the lock voltage, because the release from the middle preset is what the sequencer does.

With the sequencer's codes at tt (band 4, icode 64, from `signoff sim signoff/coreclock.toml loop --corner tt --out build/scratch/loop/loop.tt`), the settling run released from the middle preset with the divider 2.88 ns late at its first edge. The lock test held after 240 cycles: settling time 3.03 µs, mean error of the last 32 edges −33.3 ps, worst edge −43.8 ps and drift −3.4 ps. The run took 531 s of CPU on the shared machine (about 2.2 s a cycle with the 1 ns step limit).
