# Pump bench time step bent the charge line

The bent charge curves and the fitted slopes near twice Icp in the detector-and-pump bench came from the simulation, not from the circuit. At tt, 1.2 V and code 76 the charge per cycle with the default trtol and a 20 ps step ceiling was off by up to about 0.15 fC against a run at a 5 ps ceiling, and a 50 ps ceiling gave a slope of 8 uA against 19 uA. The bench now sets trtol=1 and reltol=1e-4 with a 100 ps ceiling, which agrees with the 5 ps run within 0.01 fC at a quarter of its run time. Some mismatch samples also needed four reference cycles at code 32 before the charge settled, so the bench now settles for four cycles and finds the zero from the points either side of the sign change.
