ring fit for the settling run
.include ../circuits/ring.sp
.include ../circuits/lvlshift.sp
.include ../circuits/div2.sp

* written into the run folder by loop_bench.py: band bits and the rail steps (vrail)
.include fit_params.sp

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vb0 band0 0 {vdd*b0}
vb1 band1 0 {vdd*b1}
vb2 band2 0 {vdd*b2}

* RING WITH ITS LOADS
* vsense reads the ring's and the level shifter's share of the rail current
vsense rail rail_load 0
xring rail_load band0 band1 band2 ring0 ring1 ring2 vdd 0 ring
xlvlshift ring0 ring1 clk clkb rail_load vdd vdd 0 lvlshift
xdiv2 clk vdd half halfb vdd 0 div2
cw_clk clk 0 10f      $ outbuf input and 50 um of wire
cw_clkb clkb 0 2f     $ 10 um
cw_half half 0 15f    $ divchain and prescaler inputs with 50 um of wire
cw_halfb halfb 0 2f   $ 10 um

.ic v(ring0)=0

.option method=trap

.save v(clk) i(vsense) v(rail)
.tran 20p {tstop}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata loop_fit_waves.txt v(clk) i(vsense) v(rail)
shell sh $ROOT/benches/cputime.sh
.endc
.end
