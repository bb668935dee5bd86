model start-up bench
.include @HEADER@
.include @NETLIST@

* SUPPLY AND RELEASE
* en and pen rise together, as at reset release, with C1 and vctrl discharged.
vdd vdd 0 {vdd}
vensrc ensrc 0 pwl(0 0 @START@ 0 @RISE@ {vdd})
ren ensrc en 50

* BIAS WITH ITS LOADS
xbias bias en=en vbg=vbg ibias_cp=ibias_cp ibias_reg=ibias_reg vdd=vdd vss=0
xpcp ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=8u l=1u ng=4      $ stands for the pump's bias input
xpreg ibias_reg ibias_reg vdd vdd sg13_lv_pmos w=8u l=1u ng=4    $ stands for the regulator's bias input

* PRESETS INTO THE FILTER
* The middle tap first, then one tap at a time as in the gain measurement.
vsel0src sel0src 0 pwl(@SEL0@)
vsel1src sel1src 0 pwl(@SEL1@)
rsel0 sel0src sel0 50
rsel1 sel1src sel1 50
xpresets presets c1=c1 vbg=vbg sel0=sel0 sel1=sel1 en=en vdd=vdd vss=0
xlpf lpf vctrl=vctrl c1=c1 vss=0
cregin vctrl 0 0.5p    $ regulator input
.ic v(c1)=0 v(vctrl)=0

.option method=trap

.control
set num_threads=1
tran 1n @STOP@
let vbg_v = v(vbg)
let c1_v = v(c1)
set wr_vecnames
set wr_singlescale
wrdata @OUT@ vbg_v c1_v
.endc
.end
