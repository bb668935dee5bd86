# Model bench: rail and current means lost a step at each end of the window

The ring bench averages the rail and the ring current over whole clock cycles at each rail level. The mean divided the integral over the samples inside the window by the window length, so it left out up to one step at each end. With about 5.7 cycles at 80 to 160 steps a cycle this read the rail 2 to 4 mV low. The shorter levels of the cheaper staircase (four edges at 0.85 times the guess, 0.5 ns of settling) made the error 8 to 13 mV, and the top rail of 0.94 V then fell outside the reach of the grid.

## Fix

The mean now interpolates the two ends of the window (`whole_cycle_mean` in model/measure.py). At tt the measured rails moved up by about 3 mV, which lowers the ring table at each grid rail by 0.2 to 1.3%. The local gain at N = 20 went from 3.06 to 2.96 GHz/V on the same waveforms, and to 2.93 GHz/V with the cheaper staircase. These figures come from the model bench at tt on the schematic, read back from the waveforms of both runs.
