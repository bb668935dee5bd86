# Ripple: time step too small at ff_cold

At ff_cold one of the short driven-rail runs of the lock search stopped at 13.3 ns with "Timestep too small", naming the branch of the ideal vdd_div source that feeds div2. ngspice went on with the rest of the deck, but sign-off voids a run with any ngspice error, so the bench gave no ff_cold figure. The fast TSPC edges of div2 drew their current straight from an ideal source with no impedance.

## Fix

Every supply copy of the bench now reaches its block through 0.5 ohm of grid and 100 pF of decap. The filter corner is near 3 GHz, so the 40 MHz ripple reaches the blocks unchanged, and the regulator's 3 mA drops under 2 mV in the grid. At tt the rail at the middle preset read 0.8230 V, against 0.8233 V with ideal supplies and the longer average of the earlier bench.
