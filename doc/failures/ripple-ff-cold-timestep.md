# Ripple: time step too small at ff_cold

At ff_cold one of the short driven-rail runs of the lock search stopped at 13.3 ns with "Timestep too small", naming the branch of the ideal vdd_div source that feeds div2. ngspice went on with the rest of the deck, but sign-off voids a run with any ngspice error, so the bench gives no ff_cold figure. The fast TSPC edges of div2 draw their current straight from an ideal source with no impedance.

This is not fixed. A supply copy with a realistic source resistance and decap, or a tighter trtol in this deck, are the first things to try. The figures that the voided run printed (total 9.6 ps, rail 7.9 ps, lvlshift 2.2 ps, decoder 2.4 ps, div2 1.9 ps, outbuf 6.3 ps) are recorded here only as a guide.
