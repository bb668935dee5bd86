ring noise at the bias points of one cycle
.include @HEADER@
.include @NETLIST@

* SUPPLY, RAIL AND BAND
vdd vdd 0 {vdd}
vrail rail 0 @RAIL@
vb0 band0 0 {@B0@*vdd}
vb1 band1 0 {@B1@*vdd}
vb2 band2 0 {@B2@*vdd}

* RING
xring ring rail=rail band0=band0 band1=band1 band2=band2 p0=p0 p1=p1 p2=p2 vdd=vdd vss=0

* BIAS PINS
* p0, p1 and p2 are held by sources, so the noise current of each stage flows into its own
* pin. The inner nets are held through large inductors, open over the sweep.
@PINS@
hsense sense 0 vpin_p0 1
vin in 0 dc 0 ac 1
rin in 0 1k noisy=0

* KLU breaks .noise in this ngspice, so the sparse solver is named
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@CONTROL@
.endc
.end
