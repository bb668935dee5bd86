@TITLE@
.include @HEADER@
.include @NETLIST@
.include @DIVCHAIN@

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
@SOURCES@

* BLOCK AND ITS LOADS
@DUT@
@LOADS@

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@
wrdata tran.dat @VECTORS@
.endc
.end
