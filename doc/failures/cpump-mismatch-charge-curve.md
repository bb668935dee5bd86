# Charge curve bends in the mismatch run

In the 20-sample mismatch run of the detector-and-pump bench (tt, 1.2 V) six samples gave no figure. In two of them the zero of the charge line lay beyond the 70 ps swept (about 79 and 91 ps). In the other four the fitted charge slope came out near twice Icp, which is the same bent curve that the single-NAND reset path gave (pfd-short-reset.md). The samples that did give figures reached 61 ps at code 32. The bend points at the pump's switch drive, which depends on qbu and qbd staying low long enough, but the cause has not been isolated and there is no fix yet.

The bend was traced to the bench's time step control (cpump-bench-timestep.md).
