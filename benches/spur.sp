reference spur bench: ring gain through the regulator, then the pump in lock into the loop filter
.include ../circuits/regulator.sp
.include ../circuits/ring.sp
.include ../circuits/lvlshift.sp
.include ../circuits/div2.sp
.include ../circuits/refbuf.sp
.include ../circuits/pfd.sp
.include ../circuits/cpump.sp
.include ../circuits/lpf.sp

* part 1 is the ring's gain, part 2 the pump in lock
.param part=1 frac=0.6667 offset=0
.param band=4 code=59 tper=20n
.param lockfrac=0.6833  $ midpoint of the two gain points, inside the 0.66 to 0.74 lock window
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

vdd vdd 0 {vdd}

.if (part == 1)

* REGULATOR
* The loop filter is replaced by its series resistor in front of a stiff source.
vctl ctl 0 {frac*vdd}
rfilt ctl vref 4.5k
ven en 0 {vdd}
ireg ibias 0 {20u*vdd/1.2}
xreg vref rail en ibias vdd 0 regulator

* RING AND ITS LOADS
vb0 band0 0 {vdd*bit(band, 0)}
vb1 band1 0 {vdd*bit(band, 1)}
vb2 band2 0 {vdd*bit(band, 2)}
xring rail band0 band1 band2 p0 p1 p2 vdd 0 ring
xls p0 p1 clk clkb rail vdd 0 lvlshift
xdiv clk half halfb vdd 0 div2
cclk clk 0 10f    $ outbuf input and 50 um of wire
cclkb clkb 0 2f   $ 10 um of wire
chalf half 0 10f  $ divchain and prescaler clock inputs with wire
chalfb halfb 0 2f $ 10 um of wire

* The ring starts from its metastable operating point, so a one-shot kick on p0 starts it.
ikick 0 p0 pulse(0 1m 0.1n 50p 50p 300p 1)

.else

* CODE AND CONTROLS
vhold hold 0 0
vc0 ic0 0 {vdd*bit(code, 0)}
vc1 ic1 0 {vdd*bit(code, 1)}
vc2 ic2 0 {vdd*bit(code, 2)}
vc3 ic3 0 {vdd*bit(code, 3)}
vc4 ic4 0 {vdd*bit(code, 4)}
vc5 ic5 0 {vdd*bit(code, 5)}
vc6 ic6 0 {vdd*bit(code, 6)}

* CLOCK SOURCES
vref refsrc 0 pulse(0 {vdd} 2n 100p 100p {tper/2-100p} {tper})
vdiv divsrc 0 pulse(0 {vdd} {2n+offset} 100p 100p {tper/2-100p} {tper})
rref refsrc refin 50
rdiv divsrc divin 50
xrefbuf refin refclk vdd 0 refbuf
xdivbuf divin divclk vdd 0 refbuf
cseq refclk 0 15f
cseqdiv divclk 0 15f

* DETECTOR, PUMP AND FILTER
xpfd refclk divclk up upb dn dnb vdd 0 pfd
ib ibias 0 {4u*vdd/1.2}
xpump up upb dn dnb out ic0 ic1 ic2 ic3 ic4 ic5 ic6 ibias hold vdd 0 cpump
vsense out vctrl 0
xlpf vctrl c1 0 lpf

* vctrl starts at the lock voltage with C1 charged to match, so only R C2 has to settle.
.ic v(vctrl)={lockfrac*vdd} v(c1)={lockfrac*vdd}

.endif

.option method=trap

.control
set num_threads=1

* Vectors made before the first analysis sit in the constants plot and outlive every run.
let fpoint = vector(2)
let vpoint = vector(2)
let offsets = vector(4)
let charges = vector(4)
let side = 0
let trial = 0
let kvco = 0
let icpnom = 0
let lockoffset = 0
let run = 0
let best = 0
let residual = 0
let pass = 0
let amplitude = 0

* RING GAIN
* vref at 2/3 and 0.7 of vdd, which is 0.80 and 0.84 V at tt
while side < 2
  let fraction = 2/3 + (0.7 - 2/3)*side
  alterparam part=1
  alterparam frac=$&fraction
  reset
  tran 20p 220n

  let half = v(vdd)[0]/2
  let tstart = -1
  let tmid = -1
  let tend = -1
  meas tran tstart when v(clk)=$&half rise=1 td=130n > /dev/null
  meas tran tmid when v(clk)=$&half rise=16 td=130n > /dev/null
  meas tran tend when v(clk)=$&half rise=31 td=130n > /dev/null
  if tstart < 0 | tmid < 0 | tend < 0
    echo "ERROR: fewer than 30 clock cycles after 130 ns at $&fraction of vdd"
    quit 1
  end

  * Both halves of the count must agree, or the regulator has not settled.
  let drift = abs((tend - tmid)/(tmid - tstart) - 1)
  if drift > 0.002
    echo "ERROR: ring frequency still moving by $&drift at $&fraction of vdd"
    quit 1
  end
  let fpoint[side] = 30/(tend - tstart)
  let vpoint[side] = fraction*v(vdd)[0]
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

* ZERO-CHARGE OFFSET
* Short runs give the net charge per cycle, starting with div 0 and 30 ps late and then
* moving it by secant steps. The charge is neither smooth nor monotonic in the offset
* near zero, so the search stops after four runs and keeps the smallest charge found.
* Nominal Icp is taken at code 59, as set in the netlist.
let icpnom = 59*0.25e-6*v(vdd)[0]/1.2
let best = 0
let run = 0
while run < 4
  if run = 0
    let trial = 0
  end
  if run = 1
    let trial = 30e-12
  end
  if run > 1
    let trial = offsets[run - 1] - charges[run - 1]/icpnom
    let step = charges[run - 1] - charges[run - 2]
    if step*(offsets[run - 1] - offsets[run - 2]) > 0
      let trial = offsets[run - 1] - charges[run - 1]*(offsets[run - 1] - offsets[run - 2])/step
    end
    if trial > 150e-12
      let trial = 150e-12
    end
    if trial < -100e-12
      let trial = -100e-12
    end
  end
  alterparam part=2
  alterparam offset=$&trial
  reset
  tran 5p 80n 0 20p

  let vth = v(vdd)[0]/2
  let qsum = 0
  let k = 3
  while k < 5
    let tref = -1
    let qcycle = 1
    meas tran tref when v(refclk)=$&vth rise=$&k > /dev/null
    if tref < 0
      echo "ERROR: reference edge $&k not found"
      quit 1
    end
    let tlo = tref - 10n
    let thi = tref + 10n
    meas tran qcycle integ i(vsense) from=$&tlo to=$&thi > /dev/null
    if qcycle = 1
      echo "ERROR: no charge measured in reference cycle $&k"
      quit 1
    end
    let qsum = qsum + qcycle
    let k = k + 1
  end
  let offsets[run] = trial
  let charges[run] = qsum/2
  if abs(charges[run]) < abs(charges[best])
    let best = run
  end
  if abs(charges[run]) < 3e-12*icpnom
    break
  end
  let run = run + 1
end
let lockoffset = offsets[best]
let lockps = lockoffset*1e12
echo "lock_offset_ps = $&lockps"

* PUMP IN LOCK
* Four cycles settle R C2 (26 ns) and the next 20 are analysed.
alterparam offset=$&lockoffset
reset
tran 5p 482n 0 20p

let qnet = 1
meas tran qnet integ i(vsense) from=82n to=482n > /dev/null
if qnet = 1
  echo "ERROR: no net charge measured in the main run"
  quit 1
end
let residual = qnet/20
let residualfc = residual*1e15
echo "net_charge_fc = $&residualfc"
linearize v(vctrl)

* RIPPLE AT THE REFERENCE FREQUENCY
* The window edges sit half a 5 ps sample early so that exactly 80000 samples fall inside.
let window = (time ge 81.9975n) and (time lt 481.9975n)
let count = mean(window)*length(window)
if abs(count - 80000) > 0.5
  echo "ERROR: the window holds $&count samples, not 80000"
  quit 1
end
let phase = 2*pi*50e6*time

* The first pass puts a known 100 uV tone on a 1 mV ramp through the same sum,
* and the bench stops unless the sum returns it within 1 %.
let known = 0.8 + 1e-4*cos(phase + 0.7) + 2e-5*cos(2*phase) + 2.5e3*(time - 300n)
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

* SPUR
* Charge left over each cycle adds a 50 MHz term of at most Q/(pi C2) to vctrl, which
* in a real lock the loop would remove. That bound is added to the measured ripple
* rather than subtracted, with 5 pF standing below C2 at every corner.
let rippleuv = amplitude*1e6
let bound = amplitude + abs(residual)/(pi*5e-12)
let bounduv = bound*1e6
echo "vctrl_ripple_uv = $&rippleuv"
echo "ripple_bound_uv = $&bounduv"

* Narrowband FM gives a sideband of Kvco V1/(2 fref). The regulator's attenuation of
* the ripple at 50 MHz and its input load on vctrl are both left out, so the figure
* is pessimistic.
let spur = 20*log10(kvco*bound/(2*50e6))
echo "reference_spur_dbc = $&spur"
.endc
.end
