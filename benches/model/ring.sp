model ring bench
.include @HEADER@
.include @NETLIST@

* SUPPLY AND BAND
vdd vdd 0 {vdd}
vb0 band0 0 {@B0@*vdd}
vb1 band1 0 {@B1@*vdd}
vb2 band2 0 {@B2@*vdd}

* RAIL
* The rail is stepped through the grid with the regulator left out, because the
* regulator's own response is measured apart and would only slow each step.
vdrive drive 0 pwl(@STAIRS@)
rdrive drive rail 1
vsense rail rail_ring 0

* RING AND ITS LOADS
* vsense reads the rail current of the ring and the level shifter, the regulator's load.
xring ring rail=rail_ring band0=band0 band1=band1 band2=band2 p0=p0 p1=p1 p2=p2 vdd=vdd vss=0
xls lvlshift p0=p0 p1=p1 out=clk outb=clkb rail=rail_ring en=vdd vdd=vdd vss=0
xdiv div2 in=clk en=vdd out=half outb=halfb vdd=vdd vss=0
cclk clk 0 10f     $ outbuf input and 50 um of wire
cclkb clkb 0 2f    $ 10 um of wire
chalf half 0 10f   $ divchain and prescaler inputs with wire
chalfb halfb 0 2f  $ 10 um of wire

* The ring starts from its metastable point, so a one-shot kick on p0 starts it.
ikick 0 p0 pulse(0 1m 0.1n 50p 50p 300p 1)

.option method=trap

.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
let clk_v = v(clk)
let rail_v = v(rail)
let ring_a = i(vsense)
let half_v = v(half)
set wr_vecnames
set wr_singlescale
wrdata @OUT@ clk_v rail_v ring_a half_v
.endc
.end
