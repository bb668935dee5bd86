ring sensitivity bench
.include @HEADER@
.include @NETLIST@

* SUPPLY, RAIL AND BAND
vdd vdd 0 {vdd}
vrail rail 0 @RAIL@
vb0 band0 0 {@B0@*vdd}
vb1 band1 0 {@B1@*vdd}
vb2 band2 0 {@B2@*vdd}

* RING AND ITS LOADS
xring ring rail=rail band0=band0 band1=band1 band2=band2 p0=p0 p1=p1 p2=p2 vdd=vdd vss=0
@LOADS@

* KICKS
* The first pulse starts the ring from its metastable point. The later ones are small
* triangles of equal charge, one a few cycles, each at a later phase of the cycle.
istart 0 p0 pulse(0 1m 0.1n 50p 50p 300p 1)
ikick 0 p0 pwl(@KICKS@)

.option method=trap reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@
wrdata tran.dat @VECTORS@
.endc
.end
