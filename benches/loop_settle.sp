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

* STEP GUIDE
* The pump's pulses carry a few fC each way, far below chgtol, so the step control let the
* step grow to 60 ps across them and left up to 1.8 fC a cycle of numerical charge, which set
* the static error. Every corner of vguide is a breakpoint, after which the step is cut, so
* the step stays near a few ps for 1.6 ns from each reference edge, which covers the pulses
* at every corner.
vguide guide 0 pwl(0 0
+ 20p 1m 40p 0 60p 1m 80p 0 100p 1m 120p 0 140p 1m 160p 0 180p 1m 200p 0
+ 220p 1m 240p 0 260p 1m 280p 0 300p 1m 320p 0 340p 1m 360p 0 380p 1m 400p 0
+ 420p 1m 440p 0 460p 1m 480p 0 500p 1m 520p 0 540p 1m 560p 0 580p 1m 600p 0
+ 620p 1m 640p 0 660p 1m 680p 0 700p 1m 720p 0 740p 1m 760p 0 780p 1m 800p 0
+ 820p 1m 840p 0 860p 1m 880p 0 900p 1m 920p 0 940p 1m 960p 0 980p 1m 1000p 0
+ 1020p 1m 1040p 0 1060p 1m 1080p 0 1100p 1m 1120p 0 1140p 1m 1160p 0 1180p 1m 1200p 0
+ 1220p 1m 1240p 0 1260p 1m 1280p 0 1300p 1m 1320p 0 1340p 1m 1360p 0 1380p 1m 1400p 0
+ 1420p 1m 1440p 0 1460p 1m 1480p 0 1500p 1m 1520p 0 1540p 1m 1560p 0 1580p 1m 1600p 0
+ 20n 0) r=0 td={ref_delay}
rguide guide 0 1meg

* PFD CLEARED AT THE START
* The operating point can leave a detector latch half set, and the first steps then settle it
* either way. A dn latch set at the first reference edge made the detector take the 2 ns lag
* as a 18 ns lead, so the loop slipped a cycle after release at ss_hot.
.ic v(xpll.xpfd.qu)=0 v(xpll.xpfd.qbu)={vdd} v(xpll.xpfd.qd)=0 v(xpll.xpfd.qbd)={vdd}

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
