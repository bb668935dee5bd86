regulator noise bench
.include @HEADER@
.include @NETLIST@

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 {vdd}

* REFERENCE AT THE LOCK POINT
vref vref 0 dc @VREF@ ac 1

* BIAS AND REGULATOR
xbias bias en=en vbg=vbg ibias_cp=ibias_cp ibias_reg=ibias_reg vdd=vdd vss=0
xpcp ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=8u l=1u ng=4     $ stands for the pump's bias input
xreg regulator vref=vref rail=rail en=en ibias=ibias_reg vdd=vdd vss=0

* RING LOAD
* The running ring is the straight line through its measured current at the lock rail.
* The resistor stands for a conductance, not a device, so it is noiseless.
vload load 0 @VLOAD@
rload rail load @RLOAD@ noisy=0

* KLU breaks .noise in this ngspice, so the sparse solver is named
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rail_v = v(rail)
echo "rail_v = $&rail_v"
noise v(rail) vref dec 20 1k 1g
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
