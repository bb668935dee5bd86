# Pump dummy switch opened the source node at reset

With each dummy switch driven by the inverse of its out switch, the zero-charge offset at code 76 moved to about -50 ps. At reset the out switch opened one inverter delay before the dummy switch closed, so the up source charged its floating node, and the PMOS out switch kept conducting until its gate had risen past that node. This added about 1.1 fC to every up pulse. The pfd now also sends upb and dnb from the latch's second output, which resets first, and the pump opens a dummy switch only while both signals of its side are active.
