# Pump switch overlaps split the current unevenly

The fixed dn-side charge of 0.3 to 0.45 fC per cycle came from the overlaps in which both switches of a side conduct. Those overlaps were set by the pfd's upb and dnb, 70 ps at the rising edge and 110 ps at the falling edge. With the pump alone, out held at 0.66 VDD and ideal 340 ps pulses carrying those insets (tt, 1.2 V, code 76), up delivered the charge of 234 ps of current and dn that of 254 ps, because the triode PMOS pair and the saturated NMOS pair share the current differently while both are on. With the pfd in front and zero offset the pump delivered -0.37 fC a cycle. Each side now has its own make-before-break latch fed from up or dn alone, with one gate of overlap at each edge, and the same ideal pulses leave at most 0.06 fC at codes 32 to 100 and at every corner.
