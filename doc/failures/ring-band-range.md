# Ring band range short of both corner targets

With seven geometrically graded MIMs a node and a step near 1.14 at tt, the ratio of band 7 to band 0 is about 2.5 at one corner. Ring-only runs on a driven rail gave band 0 at 848 MHz at ff_cold (0.832 V, target 600 MHz or below) and band 7 at 1238 MHz at ss_hot (0.844 V, target 1300 MHz or above), with the largest step at 1.15 (ss_hot). The cause is the speed spread of the L = 0.26 um ring between ss_hot and ff_cold, about 1.56 at the same rail, which together with the MIM corners needs a band ratio near 3.4, or a step of about 1.19 with eight bands. Not fixed: the bank is centred so that band 7 keeps 1.0 GHz at ss_hot with margin, and the range needs either a fourth band bit or a larger step than the 1.15 allowed.
