detector and pump bench
.include ../circuits/refbuf.sp
.include ../circuits/pfd.sp
.include ../circuits/cpump.sp
.include ../circuits/lpf.sp
.include ../circuits/presets.sp

.param code=76 vstart=0.75
.param tper=20n
.param vbgnom=0.616          $ vbg at tt
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

* SUPPLY, CODE AND CONTROLS
* hold stays high through the first edge pair and is released mid-cycle. The detector's
* operating point can leave up asserted, which would put about 20 fC into the filter and
* take four more cycles to settle.
vdd vdd 0 {vdd}
vhold hold 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vc0 ic0 0 {vdd*bit(code, 0)}
vc1 ic1 0 {vdd*bit(code, 1)}
vc2 ic2 0 {vdd*bit(code, 2)}
vc3 ic3 0 {vdd*bit(code, 3)}
vc4 ic4 0 {vdd*bit(code, 4)}
vc5 ic5 0 {vdd*bit(code, 5)}
vc6 ic6 0 {vdd*bit(code, 6)}
ib ibias 0 4u                $ k vbg / R_b, which does not follow the supply

* CLOCK SOURCES
* div sits at offsetlow for three cycles and at offsethigh for the next two, so each
* measured cycle follows one at its own offset. A cycle's charge depends on the offset
* of the cycle before it, by about 0.01 fC for a 25 ps step at code 32.
.param offsetlow=-10p offsethigh=10p
.func divedge(k, offset) {2n + (k - 1)*tper + offset}
vref refsrc 0 pulse(0 {vdd} 2n 100p 100p {tper/2-100p} {tper})
vdiv divsrc 0 pwl(0 0
+ {divedge(1, offsetlow)} 0 {divedge(1, offsetlow)+100p} {vdd} {divedge(1, offsetlow)+tper/2} {vdd} {divedge(1, offsetlow)+tper/2+100p} 0
+ {divedge(2, offsetlow)} 0 {divedge(2, offsetlow)+100p} {vdd} {divedge(2, offsetlow)+tper/2} {vdd} {divedge(2, offsetlow)+tper/2+100p} 0
+ {divedge(3, offsetlow)} 0 {divedge(3, offsetlow)+100p} {vdd} {divedge(3, offsetlow)+tper/2} {vdd} {divedge(3, offsetlow)+tper/2+100p} 0
+ {divedge(4, offsethigh)} 0 {divedge(4, offsethigh)+100p} {vdd} {divedge(4, offsethigh)+tper/2} {vdd} {divedge(4, offsethigh)+tper/2+100p} 0
+ {divedge(5, offsethigh)} 0 {divedge(5, offsethigh)+100p} {vdd} {divedge(5, offsethigh)+tper/2} {vdd} {divedge(5, offsethigh)+tper/2+100p} 0)
rref refsrc refin 50
rdiv divsrc divin 50
xrefbuf refin refclk vdd 0 refbuf
xdivbuf divin divclk vdd 0 refbuf
cseq refclk 0 15f
cseqdiv divclk 0 15f

* DETECTOR AND PUMP
xpfd refclk divclk up upb dn dnb vdd 0 pfd
xpump up upb dn dnb out ic0 ic1 ic2 ic3 ic4 ic5 ic6 ibias hold vdd 0 cpump
vsense out vctrl 0

* LOOP FILTER AND PRESETS
* The presets stay on c1 with en low, as they are in lock. vpre carries their leakage,
* which the pump must replace, so the zero is taken on the charge left in the filter.
xlpf vctrl c1 0 lpf
vpre c1 c1pre 0
xpre c1pre vbg sel0 sel1 en vdd 0 presets
vvbg vbg 0 {vbgnom}
ven en 0 0
vsel0 sel0 0 {vdd}           $ middle preset selected
vsel1 sel1 0 0
.ic v(vctrl)={vstart} v(c1)={vstart}

* The step at the edges is set by truncation error, so the ceiling can stay at 100 ps in
* the quiet part of each cycle. The default trtol and chgtol left up to 0.27 fC of
* numerical charge a cycle (cpump-bench-timestep.md).
* itl1 is raised because at ss and -40 C the operating point fails with the default of 100.
* Gmin stepping then fails too and the transient op ends in NaN. 300 was enough before the
* presets amplifier was cascoded. With it 500 fails and 2000 converges.
.option method=trap trtol=1 reltol=1e-4 chgtol=1e-16 itl1=2000
.control
set num_threads=1

* STATIC PHASE ERROR
* Each run has five reference cycles. The pump is on hold in the first and settles in the
* second. The third and fifth are measured, at the two ends of a 20 ps bracket around the
* estimate, and the zero is taken on the line between them. When the zero falls outside
* the bracket, the run is repeated around the line's zero, at most twice.
* Vectors made before the first analysis sit in the constants plot and outlive every run.
set error0 = 0
set error1 = 0
let zero = 0
let estimate = 0
let icpnom = 0
let attempt = 0
let found = 0
let halfwidth = 10e-12
foreach case 0 1 2
  if $case = 0
    alterparam code=76
    alterparam vstart=0.75
    set icode = 76
    let estimate = 0
  end
  if $case = 1
    alterparam code=76
    alterparam vstart=0.89
    set icode = 76
    let estimate = zero
  end

  * Code 32 at the worse end
  * Its zero lies near 1.7 times that of code 76, from the charge part of the error.
  if $case = 2
    alterparam code=32
    set icode = 32
    if abs($error0) > abs($error1)
      alterparam vstart=0.75
      let estimate = 1.7e-12*$error0
    else
      alterparam vstart=0.89
      let estimate = 1.7e-12*$error1
    end
  end
  let icpnom = $icode*0.25e-6

  let attempt = 0
  let found = 0
  while attempt < 3
    let low = estimate - halfwidth
    let high = estimate + halfwidth
    alterparam offsetlow=$&low
    alterparam offsethigh=$&high
    reset
    tran 5p 95n 0 100p

    meas tran vddnow find v(vdd) at=1n
    let vth = vddnow/2
    let offset = vector(2)
    let charge = vector(2)
    let leakage = 0
    let k = 0
    while k < 2
      let edge = 3 + 2*k
      let tref = -1
      let tdiv = -1
      meas tran tref when v(refclk)=$&vth rise=$&edge
      meas tran tdiv when v(divclk)=$&vth rise=$&edge
      if tref < 0 or tdiv < 0
        echo "error: clock edge $&edge not found"
        quit 1
      end
      let tstart = tref - 10n
      let tstop = tref + 10n
      let qpump = 1
      let qleak = 1
      meas tran qpump integ i(vsense) from=$&tstart to=$&tstop
      meas tran qleak integ i(vpre) from=$&tstart to=$&tstop
      if qpump = 1 or qleak = 1
        echo "error: no charge measured at edge $&edge"
        quit 1
      end
      let offset[k] = tdiv - tref
      let charge[k] = qpump - qleak
      let leakage = leakage + qleak/(2*(tstop - tstart))
      if k = 0
        let twindow = tref - 1n
      end
      let k = k + 1
    end
    let slope = (charge[1] - charge[0])/(offset[1] - offset[0])
    if slope < 0.25*icpnom or slope > 4*icpnom
      echo "error: charge slope $&slope A against $&icpnom A expected"
      quit 1
    end
    let zero = offset[0] - charge[0]/slope
    if charge[0] <= 0 and charge[1] >= 0
      let found = 1
      break
    end
    let estimate = zero
    let attempt = attempt + 1
  end
  if found = 0
    echo "error: zero charge not bracketed after three runs"
    quit 1
  end

  let leakna = leakage*1e9
  set leak{$case} = $&leakna
  let zerops = zero*1e12
  set error{$case} = $&zerops
  let runs = attempt + 1
  set runs{$case} = $&runs

  * Pulse width near the zero, first case only
  if $case = 0
    let uprise = -1
    let upfall = -1
    let dnrise = -1
    let dnfall = -1
    meas tran uprise when v(up)=$&vth rise=1 td=$&twindow
    meas tran upfall when v(up)=$&vth fall=1 td=$&twindow
    meas tran dnrise when v(dn)=$&vth rise=1 td=$&twindow
    meas tran dnfall when v(dn)=$&vth fall=1 td=$&twindow
    if uprise < 0 or upfall < uprise or dnrise < 0 or dnfall < dnrise
      echo "error: up or dn pulse not found"
      quit 1
    end
    let pulseps = 0.5e12*(upfall - uprise + dnfall - dnrise)
    set pulse = $&pulseps
  end
end
let pulseps = $pulse
echo "pfd_pulse_ps = $&pulseps"

let leaklow = $leak0
let leakhigh = $leak1
echo "presets_leak_low_na = $&leaklow"
echo "presets_leak_high_na = $&leakhigh"

let runslow = $runs0
let runshigh = $runs1
let runs32 = $runs2
echo "zero_runs_low = $&runslow"
echo "zero_runs_high = $&runshigh"
echo "zero_runs_code32 = $&runs32"

let errorlow = $error0
let errorhigh = $error1
let error32 = $error2
echo "spe_signed_low_ps = $&errorlow"
echo "spe_signed_high_ps = $&errorhigh"
echo "spe_signed_code32_ps = $&error32"
let errorlow = abs(errorlow)
let errorhigh = abs(errorhigh)
let error32 = abs(error32)
echo "static_phase_error_ps = $&errorlow"
echo "static_phase_error_ps = $&errorhigh"
echo "static_phase_error_ps = $&error32"
.endc
.end
