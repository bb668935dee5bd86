model regulator bench
.include @HEADER@
.include @NETLIST@

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 {vdd}

* REFERENCE
vref vref 0 dc @VREF@ ac 1

* BIAS AND REGULATOR
xbias bias en=en vbg=vbg ibias_cp=ibias_cp ibias_reg=ibias_reg vdd=vdd vss=0
xpcp ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=8u l=1u ng=4     $ stands for the pump's bias input
xreg regulator vref=vref rail=rail en=en ibias=ibias_reg vdd=vdd vss=0

* RING LOAD
* A running ring has no small-signal operating point, so it is replaced by the
* straight line through its measured current at the lock point: the slope gives
* the resistor and the current there sets the source.
vload load 0 @VLOAD@
rload rail load @RLOAD@

.control
set num_threads=1
op
let offset_v = v(rail) - v(vref)
echo "offset_v = $&offset_v"

ac dec 40 1e5 1e9
let h_re = real(v(rail))
let h_im = imag(v(rail))
set wr_vecnames
set wr_singlescale
wrdata @OUT@ h_re h_im

noise v(rail) vref dec 10 1e4 1e8
setplot noise1
let noise_v = onoise_spectrum
wrdata @NOISE@ noise_v
.endc
.end
