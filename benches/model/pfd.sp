model detector bench
.include @HEADER@
.include @NETLIST@

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 {vdd}

* REFERENCE AND FEEDBACK EDGES
* The feedback edge trails the reference by a larger step in each cycle.
vrefsrc refsrc 0 pulse(0 {vdd} @START@ 50p 50p 9.95n 20n)
vdivsrc divsrc 0 pwl(@DIVPWL@)
xrefbuf refbuf in=refsrc out=refclk vdd=vdd vss=0
xdivbuf refbuf in=divsrc out=fb vdd=vdd vss=0       $ stands for the divchain's output stage
cw_refclk refclk 0 16f    $ 80 um to pfd and sequencer
cw_fb fb 0 8f             $ 40 um from divchain to pfd

* DETECTOR AND ITS LOADS
xpfd pfd ref=refclk div=fb up=up upb=upb dn=dn dnb=dnb vdd=vdd vss=0
@LOCKDET@
xbias bias en=en vbg=vbg ibias_cp=ibias_cp ibias_reg=ibias_reg vdd=vdd vss=0
xpreg ibias_reg ibias_reg vdd vdd sg13_lv_pmos w=8u l=1u ng=4    $ stands for the regulator's bias input
vout out 0 0.82
vhold hold 0 0
vcode1 code1 0 {vdd}
vcode0 code0 0 0
xcpump cpump up=up upb=upb dn=dn dnb=dnb out=out ic0=code0 ic1=code0 ic2=code1 ic3=code1 ic4=code0
+ ic5=code0 ic6=code1 ibias=ibias_cp hold=hold vdd=vdd vss=0

.option method=trap

.control
set num_threads=1
tran 5p @STOP@ 0 50p
let up_v = v(up)
let dn_v = v(dn)
let ref_v = v(refclk)
@WIDE@
set wr_vecnames
set wr_singlescale
wrdata @OUT@ up_v dn_v ref_v @WIDEV@
.endc
.end
