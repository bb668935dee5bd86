model divider bench
.include @HEADER@
.include @NETLIST@
.include @DIVCHAIN@

* SUPPLY AND DIVIDE RATIO
vdd vdd 0 {vdd}
vp0 p0 0 {@P0@*vdd}
vp1 p1 0 {@P1@*vdd}
vp2 p2 0 {@P2@*vdd}
vp3 p3 0 {@P3@*vdd}

* CLOCK
vclksrc clksrc 0 pulse(0 {vdd} 0.2n 30p 30p @HIGH@ @PERIOD@)
xclkbuf refbuf in=clksrc out=clk vdd=vdd vss=0       $ stands for the level shifter's output stage
cclk clk 0 10f            $ outbuf input and 50 um of wire

* DIVIDERS AND THEIR LOADS
* The prescaler and the pfd are left out for run time, and their inputs are loads below.
xdiv2 div2 in=clk en=vdd out=half outb=halfb vdd=vdd vss=0
xchain divchain in=half p0=p0 p1=p1 p2=p2 p3=p3 out=fb vdd=vdd vss=0
chalf half 0 10f          $ prescaler input and 50 um of wire
chalfb halfb 0 2f         $ 10 um
cfb fb 0 10f              $ pfd div input and 40 um of wire

.option method=trap

.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
let clk_v = v(clk)
let half_v = v(half)
let fb_v = v(fb)
set wr_vecnames
set wr_singlescale
wrdata @OUT@ clk_v half_v fb_v
.endc
.end
