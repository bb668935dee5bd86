# lvlshift layout: no clock with a routing channel

The first drawn layout of lvlshift placed the NMOS row 11 um below the PMOS row, with a channel of 15 Metal2 tracks between them and every source, drain and gate dropping a Metal1 stub to its track. It was DRC clean and matched the schematic, but extraction put 7.0 fF on a0, 9.6 fF on n0, 11.3 fF on x and 9.8 fF on y, where the schematic had estimated 0.4, 0.6, 1 and 1 fF. Most of it was stub-to-stub coupling across the channel.

With that netlist the ring bench at ss_hot (`taskset -c 2-7 signoff sim build/scratch/lvlshift/models.toml ring --corner ss_hot --out build/scratch/lvlshift/ring.ss_hot`, extracted lvlshift, schematic ring, regulator, outbuf and div2) stopped at its first point with "no clock edges through the regulator at vctl 0.9". We cut the generated deck down to one 40 ns transient at vctl 0.9 and band 7, where the ring ran at 1.47 GHz, and reran it by hand:

| lvlshift | a0 (V) | n0 (V) | x peak (V) | out peak (V) |
|---|---|---|---|---|
| schematic | 0.23 to 0.89 | 0.07 to 1.03 | 1.04 | 1.13 |
| first layout | 0.31 to 0.82 | 0.21 to 0.88 | 0.32 | 0.09 |
| schematic, half the first layout's load on a0, n0, x (and a1, n1, y) | 0.28 to 0.84 | 0.16 to 0.94 | 0.56 | 1.02 |
| second layout | 0.26 to 0.86 | 0.07 to 1.00 | 0.97 | 1.09 |

The smaller n0 swing no longer flipped the x/y latch, so out stayed low. Any one of the loads alone still let it switch, but together they did not, and even half of them left x at 0.56 V. At ss_hot near the top of band 7 the shifter has little margin, and its fast nets must stay close to the schematic's estimates.

The second layout puts the two rows 1.4 um apart. Shared gates are joined in poly across the gap and shared drains in Metal1, and each net has one Metal2 level over the devices, picked to need the least Metal1. Extraction gives 4.5 fF on a0, 2.2 fF on n0, 3.5 fF on x and 3.7 fF on y. The circuit is unchanged.

With the second layout the full ring bench at ss_hot (same command, with patience = 2 in the scratch configuration) gives coverage_high_mhz = 1527.5 against 1528.7 on the schematic, div2_ok = 1 and lvlshift_duty_worst_pct = 45.65 against 46.04.
