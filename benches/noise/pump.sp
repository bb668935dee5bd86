pump and bias noise bench
.include @HEADER@
.include @NETLIST@

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0

* BOTH SWITCHES ON
* In lock the pump passes current to the filter only while up and dn overlap in the
* reset pulse, so the noise is taken in that state and scaled by its duty cycle.
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0

* CODE
vc0 ic0 0 {@IC0@*vdd}
vc1 ic1 0 {@IC1@*vdd}
vc2 ic2 0 {@IC2@*vdd}
vc3 ic3 0 {@IC3@*vdd}
vc4 ic4 0 {@IC4@*vdd}
vc5 ic5 0 {@IC5@*vdd}
vc6 ic6 0 {@IC6@*vdd}

* BIAS AND PUMP
xbias bias en=en vbg=vbg ibias_cp=ibias_cp ibias_reg=ibias_reg vdd=vdd vss=0
xpreg ibias_reg ibias_reg vdd vdd sg13_lv_pmos w=8u l=1u ng=4    $ stands for the regulator's bias input
xcpump cpump up=up upb=upb dn=dn dnb=dnb out=out ic0=ic0 ic1=ic1 ic2=ic2 ic3=ic3 ic4=ic4
+ ic5=ic5 ic6=ic6 ibias=ibias_cp hold=hold vdd=vdd vss=0

* OUTPUT HELD AT VCTRL
* The current in vout is read as a voltage across one ohm by a noiseless sense.
vout out 0 dc @VOUT@
hsense sense 0 vout 1
vin in 0 dc 0 ac 1
rin in 0 1k noisy=0

* KLU breaks .noise in this ngspice, so the sparse solver is named
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let pump_a = i(vout)
echo "pump_a = $&pump_a"
noise v(sense) vin dec 20 1k 100g
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
