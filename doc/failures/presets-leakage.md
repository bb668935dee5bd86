# Presets: c1 leakage at 125 C

With en low the bench reads 0.06 nA at tt but 11 nA at ss_hot, against 0.5 nA. The tap switch channels carry only about 30 pA each. The rest is junction leakage of the PMOS switch diffusions on c1, which scales with their width. Widening the switches to 160 um at L = 0.26 um for faster settling raised it to 30 nA, so that change was reverted. This is not fixed yet. A switch whose c1-side diffusion is held at zero bias with en low would need a small buffer that copies c1.
