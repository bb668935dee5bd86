.subckt pll ref_in clk_out refclk p0 p1 p2 p3 band0 band1 band2
+ ic0 ic1 ic2 ic3 ic4 ic5 ic6 hold en psel0 psel1 pen
+ cnt_en cnt_clr q0 q1 q2 q3 tick gate bypass wide vdd vss

* REFERENCE AND DETECTOR
xrefbuf ref_in refclk vdd vss refbuf
xpfd refclk fb up upb dn dnb vdd vss pfd
xlockdet up dn refclk wide vdd vss lockdet

* PUMP, FILTER AND PRESETS
xbias en vbg ibias_cp ibias_reg vdd vss bias
xcpump up upb dn dnb vctrl ic0 ic1 ic2 ic3 ic4 ic5 ic6 ibias_cp hold vdd vss cpump
xlpf vctrl c1 vss lpf
xpresets c1 vbg psel0 psel1 pen vdd vss presets

* RAIL AND OSCILLATOR
xregulator vctrl rail en ibias_reg vdd vss regulator
xring rail band0 band1 band2 ring0 ring1 ring2 vdd vss ring
xlvlshift ring0 ring1 clk clkb rail en vdd vss lvlshift

* FEEDBACK AND COUNT
xdiv2 clk en half halfb vdd vss div2
xdivchain half p0 p1 p2 p3 fb vdd vss divchain
xprescaler half cnt_en cnt_clr q0 q1 q2 q3 tick vdd vss prescaler

* OUTPUT
xoutbuf clk refclk gate bypass clk_out vdd vss outbuf

* WIRE LOADS BETWEEN BLOCKS
cw_refclk refclk vss 16f    $ 80 um to pfd and sequencer
cw_fb fb vss 8f             $ 40 um from divchain to pfd
cw_up up vss 4f             $ 20 um
cw_upb upb vss 4f           $ 20 um
cw_dn dn vss 4f             $ 20 um
cw_dnb dnb vss 4f           $ 20 um
cw_wide wide vss 16f        $ 80 um to the sequencer
cw_vctrl vctrl vss 20f      $ 100 um across the filter to the regulator
cw_c1 c1 vss 20f            $ 100 um to the preset switches
cw_vbg vbg vss 20f          $ 100 um from bias to presets
cw_ibias_cp ibias_cp vss 10f   $ 50 um
cw_ibias_reg ibias_reg vss 10f $ 50 um
cw_rail rail vss 20f        $ 100 um from pass device to ring
cw_clk clk vss 10f          $ 50 um to div2 and outbuf
cw_clkb clkb vss 2f         $ 10 um
cw_half half vss 10f        $ 50 um to divchain and prescaler
cw_halfb halfb vss 2f       $ 10 um
.ends pll
