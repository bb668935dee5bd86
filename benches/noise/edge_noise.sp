@TITLE@
.include @HEADER@
.include @NETLIST@
.include @DIVCHAIN@

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS AT THE CROSSING
@SOURCES@

* BLOCK AND ITS LOADS
@DUT@
@LOADS@

* BIAS PINS
* Every net is held at its value at the crossing through a large inductor, which sets the
* operating point of that instant and is open at every frequency of the sweep.
@PINS@

* KLU breaks .noise in this ngspice, so the sparse solver is named
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let frozen = v(@OUTPUT@)
echo "frozen_v = $&frozen"
noise v(@OUTPUT@) @INPUT@ @SWEEP@
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
