# Regulator: rail decap wired as drain

The first loop runs gave a crossover near 280 MHz, far above the hand estimate for 200 pF on the rail. An AC check of one decap finger read 0.2 pF where about 25 pF was expected. The MOS capacitors had been written with the rail on the drain pin and vss on the gate, so only overlap capacitance was seen. The gate now goes to the rail (`xdec vss rail vss vss`), which gives about 12.5 fF/um2 over the rail range.
