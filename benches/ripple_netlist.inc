
.param vlock=0.82 b0=0 b1=0 b2=1 regon=1 vrail=0.8 rdrive=1e9
.param ripple_reg=0 ripple_dec=0 ripple_ls=0 ripple_div=0 ripple_out=0

* SUPPLIES
* Every path has its own copy of the supply, so that its share is measured by rippling it alone.
* The ripple starts at its mean, because the operating point is taken at the first instant and
* a start at the crest leaves the RC supply filters 10 mV high, decaying over 100 ns.
* Each copy reaches its block through 0.5 ohm of grid and 100 pF of decap. Straight from the
* ideal source, the TSPC edges of div2 stopped a run at ff_cold with a time step too small.
vdd_reg vdd_reg_source 0 dc {vdd} sin({vdd} {ripple_reg} 40meg 0 0 0)
vdd_dec vdd_dec_source 0 dc {vdd} sin({vdd} {ripple_dec} 40meg 0 0 0)
vdd_ls vdd_ls_source 0 dc {vdd} sin({vdd} {ripple_ls} 40meg 0 0 0)
vdd_div vdd_div_source 0 dc {vdd} sin({vdd} {ripple_div} 40meg 0 0 0)
vdd_out vdd_out_source 0 dc {vdd} sin({vdd} {ripple_out} 40meg 0 0 0)
rg_reg vdd_reg_source vdd_reg 0.5
rg_dec vdd_dec_source vdd_dec 0.5
rg_ls vdd_ls_source vdd_ls 0.5
rg_div vdd_div_source vdd_div 0.5
rg_out vdd_out_source vdd_out 0.5
cd_reg vdd_reg 0 100p
cd_dec vdd_dec 0 100p
cd_ls vdd_ls 0 100p
cd_div vdd_div 0 100p
cd_out vdd_out 0 100p
vnom nom 0 {vdd}

* BIAS AND REGULATOR
ven en 0 {regon*vdd}
xbias en vbg ibias_cp ibias_reg vdd_reg 0 bias
xpcp ibias_cp ibias_cp vdd_reg vdd_reg sg13_lv_pmos w=8u l=1u ng=4   $ pump input diode
xreg vref rail en ibias_reg vdd_reg 0 regulator

* LOOP FILTER
* The pump is far too slow to follow 40 MHz, so the filter is held at the lock
* voltage from the C1 side and vref sees the 4.5 kohm and C2 of the real filter.
vhold c1 0 {vlock}
xlpf vref c1 0 lpf

* The lock search drives the rail through rdrive with the regulator off, because
* the regulator takes about 100 ns to settle after the ring starts.
vdrive drive 0 {vrail}
rdrive drive rail {rdrive}

* RING AND LEVEL SHIFTER
* The band bits come from logic on vdd, so they ripple with the decoder's supply.
vb0 band0 0 dc {b0*vdd} sin({b0*vdd} {b0*ripple_dec} 40meg 0 0 0)
vb1 band1 0 dc {b1*vdd} sin({b1*vdd} {b1*ripple_dec} 40meg 0 0 0)
vb2 band2 0 dc {b2*vdd} sin({b2*vdd} {b2*ripple_dec} 40meg 0 0 0)
xring rail band0 band1 band2 p0 p1 p2 vdd_dec 0 ring
xls p0 p1 clk clkb rail vdd_ls vdd_ls 0 lvlshift
cclk clk 0 10f    $ 50 um to div2 and outbuf
cclkb clkb 0 2f   $ 10 um of wire

* DIVIDER
* div2 is off the clk_out path, so its divchain and prescaler load is a capacitor here.
xdiv clk vdd_div half halfb vdd_div 0 div2
chalf half 0 10f  $ divchain and prescaler clock inputs with wire
chalfb halfb 0 2f $ 10 um of wire

* OUTPUT BUFFER
* gate is a logic high from the sequencer, so it follows the buffer's supply
xout clk 0 vdd_out 0 clk_out vdd_out 0 outbuf
cspine clk_out 0 100f

* The ring starts from its metastable operating point, so a one-shot kick on p0 starts it.
ikick 0 p0 pulse(0 1m 0.1n 50p 50p 300p 1)

* Last edge that a lock search run reads. With autostop set, a run ends at the time point after
* it instead of at tstop, which leaves every earlier point as it was.
.meas tran search_end when v(clk)={vdd/2} rise=8

.option method=trap
