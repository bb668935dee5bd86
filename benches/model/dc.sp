model dc bench
.include @HEADER@
.include @NETLIST@

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 {vdd}

* BIAS
xbias bias en=en vbg=vbg ibias_cp=ibias_cp ibias_reg=ibias_reg vdd=vdd vss=0
xpreg ibias_reg ibias_reg vdd vdd sg13_lv_pmos w=8u l=1u ng=4    $ stands for the regulator's bias input

* PUMP
* Switch inputs are static sources set by alter. The code bits follow vcode, so that
* one DC sweep steps through every code.
vcode code 0 0
bic0 ic0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bic1 ic1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bic2 ic2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bic3 ic3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bic4 ic4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bic5 ic5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bic6 ic6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold hold 0 0
vout out 0 0.82
xcpump cpump up=up upb=upb dn=dn dnb=dnb out=out ic0=ic0 ic1=ic1 ic2=ic2 ic3=ic3 ic4=ic4 ic5=ic5 ic6=ic6
+ ibias=ibias_cp hold=hold vdd=vdd vss=0

* PRESETS ON THE FILTER
vsel0 sel0 0 0
vsel1 sel1 0 0
xpresets presets c1=c1 vbg=vbg sel0=sel0 sel1=sel1 en=en vdd=vdd vss=0
xlpf lpf vctrl=vctrl c1=c1 vss=0

.control
set num_threads=1
@CONTROL@
.endc
.end
