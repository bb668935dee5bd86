lock point detector and pump bench
.include @HEADER@
.include @NETLIST@

.param code=@CODE@ vstart=@VCTRL@
.param tper=20n
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

* SUPPLY, CODE AND CONTROLS
* hold is released mid-cycle, as in the pump bench.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vc0 ic0 0 {vdd*bit(code, 0)}
vc1 ic1 0 {vdd*bit(code, 1)}
vc2 ic2 0 {vdd*bit(code, 2)}
vc3 ic3 0 {vdd*bit(code, 3)}
vc4 ic4 0 {vdd*bit(code, 4)}
vc5 ic5 0 {vdd*bit(code, 5)}
vc6 ic6 0 {vdd*bit(code, 6)}

.include @ROOT@/benches/pump_clocks.inc

* BIAS
* The pump takes its current from the bias cell, as at the top level, so the current
* follows vbg at this corner.
xbias bias en=en vbg=vbg ibias_cp=ibias_cp ibias_reg=ibias_reg vdd=vdd vss=0
xpreg ibias_reg ibias_reg vdd vdd sg13_lv_pmos w=4u l=1u ng=2    $ regulator input diode

* DETECTOR AND PUMP
* lockdet is left out, as in the pump bench. Its inputs load up and dn alike: with it the zero
* moved by under 0.001 ps at ss and -40 C, and each run took 25 times as long.
xpfd pfd ref=refclk div=divclk up=up upb=upb dn=dn dnb=dnb vdd=vdd vss=0
xpump cpump up=up upb=upb dn=dn dnb=dnb out=out ic0=ic0 ic1=ic1 ic2=ic2 ic3=ic3 ic4=ic4 ic5=ic5
+ ic6=ic6 ibias=ibias_cp hold=hold vdd=vdd vss=0
vsense out vctrl 0

* LOOP FILTER AND PRESETS
* The presets are off on c1, as in lock, and vpre carries their leakage.
xlpf lpf vctrl=vctrl c1=c1 vss=0
vpre c1 c1pre 0
xpre presets c1=c1pre vbg=vbg sel0=sel0 sel1=sel1 en=pen vdd=vdd vss=0
vpen pen 0 0
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
.ic v(vctrl)={vstart} v(c1)={vstart}

* WIRE LOADS OF THE TOP LEVEL
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_vctrl vctrl 0 20f
cw_c1 c1 0 20f
cw_vbg vbg 0 20f
cw_ibias_cp ibias_cp 0 10f
cw_ibias_reg ibias_reg 0 10f

* Solver settings of the pump bench (cpump-bench-timestep.md, pump-crossings.md)
.option method=trap trtol=1 reltol=1e-4 chgtol=1e-16 itl1=2000

.control
set num_threads=1

* STATIC PHASE ERROR
* Vectors made before the first transient sit in the constants plot and outlive every run.
let zero = 0
let estimate = 0
let icpnom = @CODE@*0.25e-6
let halfwidth = 10e-12
.include @ROOT@/benches/pump_zero.inc
let error_ps = zero*1e12
echo "static_phase_error_signed_ps = $&error_ps"
let error_ps = abs(error_ps)
echo "static_phase_error_ps = $&error_ps"
let leak_na = leakage*1e9
echo "presets_leak_na = $&leak_na"
let runs = attempt + 1
echo "zero_runs = $&runs"

* HEADROOM AT REST
* Source-drain voltage of the up source and drain-source voltage of the dn sink, on hold
* before the first edge. A separate operating point fails at ss and -40 C.
let psrc = -1
let nsrc = -1
meas tran psrc find v(xpump.psrc) at=9n
meas tran nsrc find v(xpump.nsrc) at=9n
let up_source_vsd_v = vddnow - psrc
let dn_sink_vds_v = nsrc
echo "up_source_vsd_v = $&up_source_vsd_v"
echo "dn_sink_vds_v = $&dn_sink_vds_v"
.endc
.end
