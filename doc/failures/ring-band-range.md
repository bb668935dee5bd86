# Ring band range short of both corner targets

With seven geometrically graded MIMs a node and a step near 1.14 at tt, the ratio of band 7 to band 0 was about 2.5 at one corner. Ring-only runs on a driven rail gave band 0 at 848 MHz at ff_cold (0.832 V, target 600 MHz or below) and band 7 at 1238 MHz at ss_hot (0.844 V, target 1300 MHz or above). The speed spread of the L = 0.26 um ring between ss_hot and ff_cold, about 1.56 at the same rail, together with the MIM corners needs a band ratio near 3.7, which is a step of about 1.21 with eight bands.

The bank now steps by 1.215 (MIMs of 176 to 566 fF a node). A wider step alone left band 7 at ss_hot short, because the fixed load of the off switches and the wire stays on the node. The switches were therefore made equal at 5 um, since a larger MIM is only switched in at a slower band, and the ring devices were widened by 1.25 so that the fixed load is a smaller share. Ring and lvlshift runs on a driven rail then gave band 7 at 1319 MHz at ss_hot (0.844 V) and band 0 at 574 MHz at ff_cold (0.832 V). The band 7 margin is only 1.4 %.

At ff_cold and VDD 1.14 V the ring bench gave kvco_max 3.60 GHz/V against 3.5. It came from band 4, which reached 1.0 GHz at a rail of about 0.77 V near the low end of the old lock window of 0.66 to 0.74 VDD, where the relative gain of the ring is highest. With the absolute presets and the nearest-band search, the bench now finds the lock point of every N and prints the relative gain there (relative_gain_max_per_v), which the budgets use in place of a fixed GHz/V limit. At tt it is 3.43 /V, at the lowest lock point (band 4, 800 MHz, rail 0.802 V).
