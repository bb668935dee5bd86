# Pump bench time step bent the charge line

The bent charge curves and the fitted slopes near twice Icp in the detector-and-pump bench came from the simulation, not from the circuit. At tt, 1.2 V and code 76 the charge per cycle with the default trtol and a 20 ps step ceiling was off by up to about 0.15 fC against a run at a 5 ps ceiling, and a 50 ps ceiling gave a slope of 8 uA against 19 uA. The bench then set trtol=1 and reltol=1e-4 with a 100 ps ceiling, which agreed with the 5 ps run within 0.01 fC at code 76 at a quarter of its run time. Some mismatch samples also needed four reference cycles at code 32 before the charge settled, so the bench settles for four cycles and finds the zero from the points either side of the sign change.

That step control was still not enough at code 32 with the filter at 0.75 V. The charge at the +112 and +150 ps offsets came out 0.12 fC high and 0.26 fC low, so the line fell at the last step and the bench stopped. The default chgtol (10 fC) is far above the charge of one pump pulse, so the truncation check hardly looked at the charges. We compared single sweep runs at code 32 and 0.75 V (tt, 1.2 V), all with trtol=1 and reltol=1e-4. The CPU time is that of one sweep run.

| step control | charge at 0 ps (fC) | at +150 ps (fC) | CPU time (s) |
|---|---|---|---|
| 5 ps ceiling, default chgtol | 0.036 | 1.717 | |
| 20 ps ceiling, default chgtol | 0.032 | 1.734 | |
| 100 ps ceiling, default chgtol | 0.032 | 1.462 | |
| 100 ps ceiling, chgtol 1e-16 | 0.048 | 1.714 | 80 |
| 100 ps ceiling, chgtol 1e-17 | 0.032 | 1.717 | 108 |
| 100 ps ceiling, chgtol 1e-18 | 0.033 | 1.713 | 133 |

The pump bench now sets chgtol=1e-16, which holds the charge within about 0.015 fC (under 2 ps at code 32) at a cost the 20-sample mismatch run can carry. The whole bench took 107 s of CPU at tt before, and 240 s at ss_hot and 350 s at ff_cold after (`signoff sim`, one thread). The spur bench runs few pump cycles and needs its net charge under 0.02 fC, so it sets chgtol=1e-17 for its pump runs only.

The zero search was later cut to five cycles a run (cpump-bench-zero-search.md). It keeps chgtol=1e-16, because chgtol=1e-15 moved the code 32 case by 0.5 ps at tt, and the spur bench now uses chgtol=1e-16 as well.
