# Model bench: too few ring edges at ff_cold on the extraction

With ring, lvlshift and div2 simulated from their merged extraction, the model and loop benches stopped at ff_cold with "band 7: 3 clock edges at rail 0.94 V" (`signoff sim signoff/coreclock.toml model --corner ff_cold`).

Cause: each rail level of the ring deck is sized from the typical ring table scaled by the process letter, and held four edges at 0.85 of that guess. The extracted band 7 at ff_cold runs at 0.79 of the guess (2.33 GHz at 0.94 V against 2.95 GHz), so its 2.07 ns level held four crossings of which three fell inside the window. The rings of the other bands and corners run at 0.84 to 1.03 of the guess.

Fix: model/measure.py holds each level for four edges at 0.7 of the guess. The rerun at ff_cold passed with bandwidth 2.37 to 2.43 MHz, and the clean-clone CI passed at all three corners. Sizing each window from what the corner measures remains to be done, and the crossings still need it.
