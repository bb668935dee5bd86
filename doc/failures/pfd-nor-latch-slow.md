# PFD with NOR latches was too slow

The first PFD used NOR-gate latches with p/n 2 and three long-channel inverters in the reset path. In the detector-and-pump bench at tt the up and dn pulses lasted about 1.05 ns in lock instead of 150 ps. The series PMOS of every NOR gate is weak on sg13_lv, so each gate took 60 to 250 ps under its load. We rebuilt the flip-flops from NAND latches, used p/n 3 and cut the reset path to a NAND and two inverters, which brought the pulse down to about 340 ps.
