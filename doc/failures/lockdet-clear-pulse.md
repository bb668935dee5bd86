# Lock detector clear pulse too short to empty the latch

In the first cut the capture latch was cleared by a NOR of the delayed reference and three more minimum inverters, which gave a clear pulse of about 75 ps at tt. In the lock detector bench at tt, wide stayed high for every pulse from 0.24 to 3.0 ns, so no threshold could be found and the post script failed. A short run of the cell alone showed that the pulse pulled capture low only part of the way and the NOR latch then recovered to its old state, because captureb must rise through two PMOS in series before the latch changes over.

The last three stages of the clear chain are now long-channel inverters (L = 0.5 um), which widens the clear pulse to about 0.5 ns. The pulse still starts three gates after the output flop's master has closed, so the flop keeps the cycle's result. With this change the bench finds the threshold at every corner.
