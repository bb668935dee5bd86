# Lock detector bench moved its threshold with a long time step

To bring the lock detector bench down from 280 CPU seconds at tt, the single 40-cycle sweep was replaced by a coarse run with a 200 ps slip and a fine run with a 50 ps slip, and the time-step limit of both runs was raised from 20 ps to 200 ps. At tt this run gave threshold_up_ns 0.921 and threshold_dn_ns 0.964, against 0.913 and 0.906 from the 40-cycle sweep. The same deck with a 20 ps limit gave 0.913 and 0.906 again, so the step limit and not the new sweep moved the result.

The long steps made every pulse 7 to 30 ps wider and shifted the detector's own delay by a few ps. The dn pulse of 0.931 ns lies a few ps above the tt threshold, so it changed sides, and the threshold moved by one 50 ps sweep step. A 50 ps limit still moved that pulse across.

The coarse run, which only brackets the threshold, now takes time steps up to 50 ps, and the fine run keeps the 20 ps limit. Its pulses set the threshold, unless the threshold lies between the widest fine pulse and the narrowest coarse pulse flagged, where the coarse width can be about 10 ps off.
