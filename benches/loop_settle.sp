loop settling run with the oscillator and dividers as one stand-in
.include ../circuits/refbuf.sp
.include ../circuits/pfd.sp
.include ../circuits/lockdet.sp
.include ../circuits/cpump.sp
.include ../circuits/bias.sp
.include ../circuits/lpf.sp
.include ../circuits/presets.sp
.include ../circuits/regulator.sp
.include ../benches/standins.sp

* written into the run folder by loop_bench.py: codes, times, fitted tables, top level
.include settle_params.sp
.include fit_tables.sp
.include pll_settle.sp

.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

vdd vdd 0 {vdd}

* REFERENCE, 50 OHM SOURCE
vref ref_src 0 pulse(0 {vdd} {ref_delay} 100p 100p 9.9n 20n)
rref ref_src ref_in 50
* the reference's route to the IP and the input's pad, without which ref_in has only
* refbuf's gate and trap integration rings on it (ff_cold stopped at 86.2 ns)
cref ref_in 0 50f

* CONTROLS
* C1 is held at the middle preset and the pump on hold until release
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
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
vpen pen 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
vrun run 0 pwl(0 0 {release} 0 {release+100p} 1)
ven en 0 {vdd}
vpsel0 psel0 0 {vdd}
vpsel1 psel1 0 0
vcnt cnt_en 0 0
vclr cnt_clr 0 0
vgate gate 0 {vdd}
vbypass bypass 0 0

xpll ref_in clk_out refclk p0 p1 p2 p3 band0 band1 band2
+ ic0 ic1 ic2 ic3 ic4 ic5 ic6 hold en psel0 psel1 pen
+ cnt_en cnt_clr q0 q1 q2 q3 tick gate bypass wide vdd 0 run pll_settle
cspine clk_out 0 100f

* The stand-in's XSPICE models would cut trtol to 1 for the whole run, which triples its
* time points; its own edges are breakpoints, so the usual 7 is kept.
.option method=trap xtrtol=7

.save v(refclk) v(xpll.fb) v(xpll.vctrl) v(xpll.c1) v(xpll.rail) v(wide)
* nothing runs at ring rate, so the step may grow to 1 ns between edges
.tran 20p {tstop} 0 1n

* The run stops every few cycles for the lock test, which answers in check.cir,
* and ends as soon as the loop is locked.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
source settle_start.cir
let locked = 0
stop when time = $&t_check
run
while checks > 0
  wrdata settle_waves.txt v(refclk) v(xpll.fb) v(xpll.vctrl) v(xpll.c1) v(xpll.rail) v(wide)
  shell sh next.sh check
  source check.cir
  let checks = checks - 1
  if locked > 0.5
    let checks = 0
  end
  if checks > 0
    stop when time = $&t_check
    resume
  end
end
shell sh $ROOT/benches/cputime.sh
.endc
.end
