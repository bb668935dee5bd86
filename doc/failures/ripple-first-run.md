# Ripple: first run over the limit

The first run of the ripple bench at tt (band 4, vref 0.816 V) gave 15.1 ps peak-to-peak against 12 ps, with a 2.5 ps floor in the quiet run. The regulator then had the headroom fix but only -25 dB of rejection at 40 MHz, because the pass gate did not follow vdd closely enough. The compensation change described in regulator-supply-rejection.md brought tt to 8.2 ps.
