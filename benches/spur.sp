reference spur bench
.include ../circuits/regulator.sp
.include ../circuits/ring.sp
.include ../circuits/lvlshift.sp
.include ../circuits/div2.sp
.include ../circuits/refbuf.sp
.include ../circuits/pfd.sp
.include ../circuits/cpump.sp
.include ../circuits/lpf.sp
.include ../circuits/presets.sp

* part 1 is the ring's gain, part 2 the zero-charge search and part 3 the pump in lock
.param part=1 vgain=0.76 offset=0 offsetlow=-10p offsethigh=10p
.param band=4 code=59 tper=20n
.param vlock=0.82            $ middle preset, centre of the 0.76 to 0.88 V lock window
.param vbgnom=0.616          $ vbg at tt
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}
.func divedge(k, shift) {2n + (k - 1)*tper + shift}

vdd vdd 0 {vdd}

.if (part == 1)

* REGULATOR
* The loop filter is replaced by its series resistor in front of a stiff source.
vctl ctl 0 {vgain}
rfilt ctl vref 4.5k
ven en 0 {vdd}
ireg ibias 0 20u
xreg vref rail en ibias vdd 0 regulator

* RING AND ITS LOADS
vb0 band0 0 {vdd*bit(band, 0)}
vb1 band1 0 {vdd*bit(band, 1)}
vb2 band2 0 {vdd*bit(band, 2)}
xring rail band0 band1 band2 p0 p1 p2 vdd 0 ring
xls p0 p1 clk clkb rail vdd vdd 0 lvlshift
xdiv clk vdd half halfb vdd 0 div2
cclk clk 0 10f    $ outbuf input and 50 um of wire
cclkb clkb 0 2f   $ 10 um of wire
chalf half 0 10f  $ divchain and prescaler clock inputs with wire
chalfb halfb 0 2f $ 10 um of wire

* The ring starts from its metastable operating point, so a one-shot kick on p0 starts it.
ikick 0 p0 pulse(0 1m 0.1n 50p 50p 300p 1)

* Last edge that the gain runs read. With autostop set, a run ends at the time point after it
* instead of at 220 ns, which leaves every earlier point as it was.
.meas tran gain_end when v(clk)={vdd/2} rise=31 td=130n

.else

* CODE AND CONTROLS
* hold is released after the first edge pair, as in the pump bench, because the
* detector's operating point can leave up asserted.
vhold hold 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vc0 ic0 0 {vdd*bit(code, 0)}
vc1 ic1 0 {vdd*bit(code, 1)}
vc2 ic2 0 {vdd*bit(code, 2)}
vc3 ic3 0 {vdd*bit(code, 3)}
vc4 ic4 0 {vdd*bit(code, 4)}
vc5 ic5 0 {vdd*bit(code, 5)}
vc6 ic6 0 {vdd*bit(code, 6)}
ib ibias 0 4u

* CLOCK SOURCES
* In the zero search (part 2) div sits at offsetlow for three cycles and at offsethigh
* for two, as in the pump bench. In lock (part 3) it keeps one offset.
vref refsrc 0 pulse(0 {vdd} 2n 100p 100p {tper/2-100p} {tper})
.if (part == 2)
vdiv divsrc 0 pwl(0 0
+ {divedge(1, offsetlow)} 0 {divedge(1, offsetlow)+100p} {vdd} {divedge(1, offsetlow)+tper/2} {vdd} {divedge(1, offsetlow)+tper/2+100p} 0
+ {divedge(2, offsetlow)} 0 {divedge(2, offsetlow)+100p} {vdd} {divedge(2, offsetlow)+tper/2} {vdd} {divedge(2, offsetlow)+tper/2+100p} 0
+ {divedge(3, offsetlow)} 0 {divedge(3, offsetlow)+100p} {vdd} {divedge(3, offsetlow)+tper/2} {vdd} {divedge(3, offsetlow)+tper/2+100p} 0
+ {divedge(4, offsethigh)} 0 {divedge(4, offsethigh)+100p} {vdd} {divedge(4, offsethigh)+tper/2} {vdd} {divedge(4, offsethigh)+tper/2+100p} 0
+ {divedge(5, offsethigh)} 0 {divedge(5, offsethigh)+100p} {vdd} {divedge(5, offsethigh)+tper/2} {vdd} {divedge(5, offsethigh)+tper/2+100p} 0)
.else
vdiv divsrc 0 pulse(0 {vdd} {2n+offset} 100p 100p {tper/2-100p} {tper})
.endif
rref refsrc refin 50
rdiv divsrc divin 50
xrefbuf refin refclk vdd 0 refbuf
xdivbuf divin divclk vdd 0 refbuf
cseq refclk 0 15f
cseqdiv divclk 0 15f

* DETECTOR, PUMP AND FILTER
xpfd refclk divclk up upb dn dnb vdd 0 pfd
xpump up upb dn dnb out ic0 ic1 ic2 ic3 ic4 ic5 ic6 ibias hold vdd 0 cpump
vsense out vctrl 0
xlpf vctrl c1 0 lpf

* PRESETS
* Held off on c1 as in lock. The pump replaces their leakage once a cycle.
vpre c1 c1pre 0
xpre c1pre vbg sel0 sel1 en vdd 0 presets
vvbg vbg 0 {vbgnom}
ven en 0 0
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0

* vctrl starts at the lock voltage with C1 charged to match, so only R C2 has to settle.
.ic v(vctrl)={vlock} v(c1)={vlock}

.endif

.option method=trap

.control
set num_threads=1

* Vectors made before the first analysis sit in the constants plot and outlive every run.
let fpoint = vector(2)
let vpoint = vector(2)
let side = 0
let kvco = 0
let icpnom = 59*0.25e-6
let slope = 0
let lockoffset = 0
let residual = 0
let attempt = 0
let pass = 0
let amplitude = 0
let estimate = 0
let halfwidth = 10e-12
let found = 0

* RING GAIN
* vref at 0.76 and 0.78 V, the bottom of the lock window, where the gain is largest
while side < 2
  let vnow = 0.76 + 0.02*side
  alterparam part=1
  alterparam vgain=$&vnow
  reset
  option autostop
  tran 20p 220n

  let half = v(vdd)[0]/2
  let tstart = -1
  let tmid = -1
  let tend = -1
  meas tran tstart when v(clk)=$&half rise=1 td=130n > /dev/null
  meas tran tmid when v(clk)=$&half rise=16 td=130n > /dev/null
  meas tran tend when v(clk)=$&half rise=31 td=130n > /dev/null
  if tstart < 0 | tmid < 0 | tend < 0
    echo "ERROR: fewer than 30 clock cycles after 130 ns at $&vnow V"
    quit 1
  end

  * Both halves of the count must agree, or the regulator has not settled.
  let drift = abs((tend - tmid)/(tmid - tstart) - 1)
  if drift > 0.002
    echo "ERROR: ring frequency still moving by $&drift at $&vnow V"
    quit 1
  end
  let fpoint[side] = 30/(tend - tstart)
  let vpoint[side] = vnow
  let side = side + 1
end

let kvco = (fpoint[1] - fpoint[0])/(vpoint[1] - vpoint[0])
if kvco <= 0
  echo "ERROR: ring frequency does not rise with vref"
  quit 1
end
let flowmhz = fpoint[0]/1e6
let fhighmhz = fpoint[1]/1e6
let kvcoghz = kvco/1e9
echo "ring_low_mhz = $&flowmhz"
echo "ring_high_mhz = $&fhighmhz"
echo "ring_gain_ghz_per_v = $&kvcoghz"

* Band 4 runs well away from 1 GHz at ss_hot and ff_cold, where the sequencer picks
* another band. Its relative gain is also scaled to 1 GHz, and the larger gain is used.
let kvcotop = 1e9*ln(fpoint[1]/fpoint[0])/(vpoint[1] - vpoint[0])
let kvcotopghz = kvcotop/1e9
echo "ring_gain_at_1ghz_ghz_per_v = $&kvcotopghz"
if kvcotop > kvco
  let kvco = kvcotop
end

* Without a measurement in the deck, autostop would end the pump runs at their first step.
unset autostop

* ZERO-CHARGE OFFSET
* As in the pump bench, each run has five cycles. The pump is on hold in the first and
* settles in the second, and the third and fifth are measured at the ends of a 20 ps
* bracket. The charge is taken on the filter, after the presets' leakage. The pump runs
* take the pump bench's step control, because the default trtol and chgtol left up to
* 0.27 fC of numerical charge a cycle (cpump-bench-timestep.md). A reset restores the
* deck's options, so they are set again after each one.
alterparam part=2
while attempt < 3
  let low = estimate - halfwidth
  let high = estimate + halfwidth
  alterparam offsetlow=$&low
  alterparam offsethigh=$&high
  reset
  option trtol=1 reltol=1e-4 chgtol=1e-16
  tran 5p 95n 0 100p

  let vth = v(vdd)[0]/2
  let offsets = vector(2)
  let charges = vector(2)
  let k = 0
  while k < 2
    let edge = 3 + 2*k
    let tref = -1
    let tdiv = -1
    meas tran tref when v(refclk)=$&vth rise=$&edge > /dev/null
    meas tran tdiv when v(divclk)=$&vth rise=$&edge > /dev/null
    if tref < 0 or tdiv < 0
      echo "ERROR: clock edge $&edge not found"
      quit 1
    end
    let tstart = tref - 10n
    let tstop = tref + 10n
    let qpump = 1
    let qleak = 1
    meas tran qpump integ i(vsense) from=$&tstart to=$&tstop > /dev/null
    meas tran qleak integ i(vpre) from=$&tstart to=$&tstop > /dev/null
    if qpump = 1 or qleak = 1
      echo "ERROR: no charge measured at edge $&edge"
      quit 1
    end
    let offsets[k] = tdiv - tref
    let charges[k] = qpump - qleak
    let k = k + 1
  end
  let slope = (charges[1] - charges[0])/(offsets[1] - offsets[0])
  if slope < 0.25*icpnom or slope > 4*icpnom
    echo "ERROR: charge slope $&slope A against $&icpnom A expected"
    quit 1
  end
  let lockoffset = offsets[0] - charges[0]/slope
  if charges[0] <= 0 and charges[1] >= 0
    let found = 1
    break
  end
  let estimate = lockoffset
  let attempt = attempt + 1
end
if found = 0
  echo "ERROR: zero charge not bracketed after three runs"
  quit 1
end

* PUMP IN LOCK
* The pump settles in the two cycles after hold, and the next ten are analysed. A run
* that leaves more than 0.02 fC a cycle is moved by that charge over the measured slope
* and repeated, at most twice.
alterparam part=3
let attempt = 0
while attempt < 3
  alterparam offset=$&lockoffset
  reset
  option trtol=1 reltol=1e-4 chgtol=1e-16
  tran 5p 262n 0 100p

  let qpump = 1
  let qleak = 1
  meas tran qpump integ i(vsense) from=62n to=262n > /dev/null
  meas tran qleak integ i(vpre) from=62n to=262n > /dev/null
  if qpump = 1 or qleak = 1
    echo "ERROR: no net charge measured in the main run"
    quit 1
  end
  let residual = (qpump - qleak)/10
  if abs(residual) < 0.02e-15
    break
  end
  let lockoffset = lockoffset - residual/slope
  let attempt = attempt + 1
end
if abs(residual) >= 0.02e-15
  echo "ERROR: $&residual C a cycle left after three runs"
  quit 1
end
let lockps = lockoffset*1e12
let residualfc = residual*1e15
let leakna = qleak/200e-9*1e9
echo "lock_offset_ps = $&lockps"
echo "net_charge_fc = $&residualfc"
echo "presets_leak_na = $&leakna"
linearize v(vctrl)

* RIPPLE AT THE REFERENCE FREQUENCY
* The window edges sit half a 5 ps sample early so that exactly 40000 samples fall inside.
let window = (time ge 61.9975n) and (time lt 261.9975n)
let count = mean(window)*length(window)
if abs(count - 40000) > 0.5
  echo "ERROR: the window holds $&count samples, not 40000"
  quit 1
end
let phase = 2*pi*50e6*time

* The first pass puts a known 100 uV tone on a 1 mV ramp through the same sum,
* and the bench stops unless the sum returns it within 1 %.
let known = 0.8 + 1e-4*cos(phase + 0.7) + 2e-5*cos(2*phase) + 2.5e3*(time - 160n)
while pass < 2
  if pass = 0
    let signal = known
  else
    let signal = v(vctrl)
  end

  * line fit removed first
  let tmean = mean(window*time)*length(window)/count
  let smean = mean(window*signal)*length(window)/count
  let dt = time - tmean
  let trend = mean(window*dt*(signal - smean))/mean(window*dt*dt)
  let rest = signal - smean - trend*dt

  let inphase = 2*mean(window*rest*cos(phase))*length(window)/count
  let quadrature = 2*mean(window*rest*sin(phase))*length(window)/count
  let amplitude = sqrt(inphase^2 + quadrature^2)
  if pass = 0
    if abs(amplitude/1e-4 - 1) > 0.01
      echo "ERROR: the ripple sum gives $&amplitude V on a known 100 uV tone"
      quit 1
    end
  end
  let pass = pass + 1
end
if amplitude <= 0
  echo "ERROR: no ripple found on vctrl"
  quit 1
end
let rippleuv = amplitude*1e6
echo "vctrl_ripple_uv = $&rippleuv"

* SPUR
* Narrowband FM gives a sideband of Kvco V1/(2 fref). The regulator's attenuation of
* the ripple at 50 MHz and its input load on vctrl are both left out, so the figure
* is pessimistic.
let spur = 20*log10(kvco*amplitude/(2*50e6))
echo "reference_spur_dbc = $&spur"
.endc
.end
