lock point ripple bench
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/ripple_netlist.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* LOCK POINT
* C1 is held at the lock voltage and the band is the one that calibration keeps.
alterparam vlock = @VCTRL@
alterparam b0 = @B0@
alterparam b1 = @B1@
alterparam b2 = @B2@
alterparam regon = 1
alterparam rdrive = 1e9

.include @ROOT@/benches/ripple_runs.inc
.endc
.end
