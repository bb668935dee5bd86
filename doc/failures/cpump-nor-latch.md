# NOR latch on the up side widened the dn pulse

The first make-before-break latch used NOR gates on the up side, so that it could drive the PMOS gates directly, and NAND gates on the dn side. With ideal matched 340 ps pulses (tt, 1.2 V, code 76) it left -1.4 fC a cycle, because the NOR latch took its input one gate later than the NAND latch and its series PMOS rose slowly, so the up switch conducted for 330 ps and the dn switch for 391 ps. Both sides now use the same NAND latch, and the up side inverts its two outputs for the PMOS gates, which brought the charge to 0.06 fC.
