loop step run on transistors, started at the lock voltage
.include ../circuits/refbuf.sp
.include ../circuits/pfd.sp
.include ../circuits/lockdet.sp
.include ../circuits/cpump.sp
.include ../circuits/bias.sp
.include ../circuits/lpf.sp
.include ../circuits/presets.sp
.include ../circuits/regulator.sp
.include ../circuits/ring.sp
.include ../circuits/lvlshift.sp
.include ../circuits/div2.sp
.include ../circuits/div23.sp
.include ../circuits/divchain.sp
.include ../circuits/prescaler.sp
.include ../circuits/outbuf.sp
.include ../circuits/pll.sp

* written into the run folder by loop_bench.py: codes, start voltages and times
.include step_params.sp

.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

vdd vdd 0 {vdd}

* REFERENCE, 50 OHM SOURCE
* One edge at probe gives the reference buffer's delay. The reference then stays silent until
* the run has seen the divider's phase, and is placed on a divider edge at the static error.
vref ref_src 0 pulse(0 {vdd} {probe} 100p 100p 9.9n {tstop})
rref ref_src ref_in 50
* the reference's route to the IP and the input's pad, without which ref_in has only
* refbuf's gate and trap integration rings on it (ff_cold stopped at 86.2 ns)
cref ref_in 0 50f

* CONTROLS
* pump on hold and presets off, so C1 and vctrl keep their start voltages until release
vp0 p0 0 {vdd*bit(divide_p, 0)}
vp1 p1 0 {vdd*bit(divide_p, 1)}
vp2 p2 0 {vdd*bit(divide_p, 2)}
vp3 p3 0 {vdd*bit(divide_p, 3)}
vb0 band0 0 {vdd*bit(band, 0)}
vb1 band1 0 {vdd*bit(band, 1)}
vb2 band2 0 {vdd*bit(band, 2)}
vi0 ic0 0 {vdd*bit(icode, 0)}
vi1 ic1 0 {vdd*bit(icode, 1)}
vi2 ic2 0 {vdd*bit(icode, 2)}
vi3 ic3 0 {vdd*bit(icode, 3)}
vi4 ic4 0 {vdd*bit(icode, 4)}
vi5 ic5 0 {vdd*bit(icode, 5)}
vi6 ic6 0 {vdd*bit(icode, 6)}
vhold hold 0 pulse({vdd} 0 {tstop} 100p 100p 1 2)
ven en 0 {vdd}
vpsel0 psel0 0 {vdd}
vpsel1 psel1 0 0
vpen pen 0 0
vcnt cnt_en 0 0
vclr cnt_clr 0 0
vgate gate 0 {vdd}
vbypass bypass 0 0

xpll ref_in clk_out refclk p0 p1 p2 p3 band0 band1 band2
+ ic0 ic1 ic2 ic3 ic4 ic5 ic6 hold en psel0 psel1 pen
+ cnt_en cnt_clr q0 q1 q2 q3 tick gate bypass wide vdd 0 pll
cspine clk_out 0 100f

* START VOLTAGES
.ic v(xpll.c1)={vctrl_start} v(xpll.vctrl)={vctrl_start} v(xpll.rail)={rail_start} v(xpll.ring0)=0

* rshunt puts 100 Gohm from every node to ground, 8 pA at the filter's 0.8 V. Without it the
* operating point failed at ff_cold, where nodes of blocks that are off sit on leakage alone,
* and 1 Tohm failed again with the extracted oscillator (doc/failures/loop-step-operating-point.md).
.option method=trap rshunt=1e11

.save v(refclk) v(xpll.fb) v(clk_out) i(vdd) v(xpll.vctrl) v(xpll.c1) v(xpll.rail) v(wide)
.tran 20p {tstop}

* The run stops once to read the divider's phase and place the reference on it, and once
* more, after the first reference edge, to step the phase of every later edge.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
source step_start.cir
stop when time = $&t_align
run
wrdata step_start_waves.txt v(refclk) v(xpll.fb)
shell sh next.sh align
source align.cir
stop when time = $&t_step
resume
source phase_step.cir
resume
wrdata step_waves.txt v(refclk) v(xpll.fb) v(clk_out) i(vdd) v(xpll.vctrl) v(xpll.c1) v(xpll.rail) v(wide)
shell sh $ROOT/benches/cputime.sh
.endc
.end
