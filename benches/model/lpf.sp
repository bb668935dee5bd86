model filter bench
.include @HEADER@
.include @NETLIST@

* The pump is a current source, so the filter is driven by one. The large resistor
* only gives vctrl a DC path.
iin 0 vctrl dc 0 ac 1
rdc vctrl 0 1e12
xlpf lpf vctrl=vctrl c1=c1 vss=0

.control
set num_threads=1
ac dec 20 1e3 1e9
let z_re = real(v(vctrl))
let z_im = imag(v(vctrl))
set wr_vecnames
set wr_singlescale
wrdata @OUT@ z_re z_im
.endc
.end
