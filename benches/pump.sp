detector and pump bench
.include ../circuits/refbuf.sp
.include ../circuits/pfd.sp
.include ../circuits/cpump.sp
.include ../circuits/lpf.sp

.param code=76 frac=0.66 dcmode=0
.param tper=20n tstep=37.5p tfirst=-300p updc=1

* CODE AND CONTROLS
vdd vdd 0 {vdd}
vhold hold 0 0
vc0 ic0 0 {vdd*(code - 2*floor(code/2))}
vc1 ic1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 ic2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 ic3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 ic4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc5 ic5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vc6 ic6 0 {vdd*(floor(code/64) - 2*floor(code/128))}

.if (dcmode == 1)

* STATIC PUMP CURRENTS
* One pump is held in up or in dn while a source sweeps out as a fraction of vdd.
vsweep sweep 0 0.7
vup up 0 {vdd*updc}
vupb upb 0 {vdd*(1 - updc)}
vdn dn 0 {vdd*(1 - updc)}
vdnb dnb 0 {vdd*updc}
eforce force 0 sweep 0 {vdd}
vsense force out 0
ib ibias 0 {4u*vdd/1.2}
xpump up upb dn dnb out ic0 ic1 ic2 ic3 ic4 ic5 ic6 ibias hold vdd 0 cpump

.else

* CLOCK SOURCES
* div runs tstep slower than ref, so its offset grows by tstep every cycle.
vref refsrc 0 pulse(0 {vdd} 2n 100p 100p {tper/2-100p} {tper})
vdiv divsrc 0 pulse(0 {vdd} {2n+tfirst} 100p 100p {tper/2-100p} {tper+tstep})
rref refsrc refin 50
rdiv divsrc divin 50
xrefbuf refin refclk vdd 0 refbuf
xdivbuf divin divclk vdd 0 refbuf
cseq refclk 0 15f
cseqdiv divclk 0 15f

* DETECTOR AND PUMP
xpfd refclk divclk up upb dn dnb vdd 0 pfd
ib ibias 0 {4u*vdd/1.2}
xpump up upb dn dnb out ic0 ic1 ic2 ic3 ic4 ic5 ic6 ibias hold vdd 0 cpump
vsense out vctrl 0

* LOOP FILTER
xlpf vctrl c1 0 lpf
.ic v(vctrl)={frac*vdd} v(c1)={frac*vdd}

.endif

* The step at the edges is set by truncation error, so the ceiling can stay at 100 ps in
* the quiet part of each cycle. With the default trtol and a 20 ps ceiling the charge per
* cycle was off by up to 0.15 fC, which bent the charge line.
.option method=trap trtol=1 reltol=1e-4
.control
set num_threads=1

* PUMP CURRENT PER CODE
alterparam dcmode=1
let worstmm = 0
foreach icode 32 76 100
  alterparam code=$icode
  alterparam updc=1
  reset
  dc vsweep 0.57 0.79 0.01
  let iup = -i(vsense)
  meas dc icpmid find iup at=0.70
  let icpua = icpmid*1e6
  echo "icp_code{$icode}_ua = $&icpua"
  set upplot = $curplot
  alterparam updc=0
  reset
  dc vsweep 0.57 0.79 0.01
  let iup = {$upplot}.iup
  let idn = i(vsense)
  if length(iup) < 23 or length(idn) < 23
    echo "error: dc sweep at code $icode is short"
    quit 1
  end
  let mm = 200*(iup - idn)/(iup + idn)
  let mmcode = vecmax(abs(mm))
  if mmcode > worstmm
    let worstmm = mmcode
  end
end
echo "updn_mismatch_pct = $&worstmm"

* STATIC PHASE ERROR
* Each case is one run of thirteen reference cycles. The first four settle the pump and
* the rest sweep the div offset from -150 to +150 ps in 37.5 ps steps. Some mismatch
* samples at code 32 need four cycles before the charge per cycle settles.
alterparam dcmode=0
set spe0 = 0
set spe1 = 0
foreach case 0 1 2
  if $case = 0
    alterparam code=76
    alterparam frac=0.66
    set icode = 76
  end
  if $case = 1
    alterparam code=76
    alterparam frac=0.74
    set icode = 76
  end
  if $case = 2
    alterparam code=32
    set icode = 32
    if abs($spe0) > abs($spe1)
      alterparam frac=0.66
    else
      alterparam frac=0.74
    end
  end
  reset
  tran 5p 266n 0 100p

  meas tran vddnow find v(vdd) at=1n
  let vth = vddnow/2
  let ncyc = 9
  let offset = vector(ncyc)
  let charge = vector(ncyc)
  let k = 0
  while k < ncyc
    let edge = k + 5
    let tref = -1
    let tdiv = -1
    meas tran tref when v(refclk)=$&vth rise=$&edge
    meas tran tdiv when v(divclk)=$&vth rise=$&edge
    if tref < 0 or tdiv < 0
      echo "error: clock edge $&edge not found"
      quit 1
    end
    let tlo = tref - 10n
    let thi = tref + 10n
    meas tran qcyc integ i(vsense) from=$&tlo to=$&thi
    let offset[k] = tdiv - tref
    let charge[k] = qcyc
    if k = 4
      let twin = tref - 1n
    end
    let k = k + 1
  end

  * Zero crossing
  * The charge may bend away from the centre, so it need only rise at every step, and the
  * zero comes from a line through the two points either side of the sign change.
  let cross = -1
  let k = 0
  while k < ncyc - 1
    if charge[k+1] <= charge[k]
      echo "error: charge does not rise with offset at step $&k"
      quit 1
    end
    if charge[k] < 0 and charge[k+1] >= 0
      let cross = k
    end
    let k = k + 1
  end
  if cross < 0
    echo "error: zero charge lies outside the offsets swept"
    quit 1
  end
  let first = cross - 1
  if first < 0
    let first = 0
  end
  if first > ncyc - 4
    let first = ncyc - 4
  end
  let tnear = vector(4)
  let qnear = vector(4)
  let k = 0
  while k < 4
    let tnear[k] = offset[first + k]
    let qnear[k] = charge[first + k]
    let k = k + 1
  end
  let mt = mean(tnear)
  let mq = mean(qnear)
  let dt = tnear - mt
  let slope = mean(dt*(qnear - mq))/mean(dt*dt)
  let zero = mt - mq/slope
  let icpnom = $icode*0.25e-6*vddnow/1.2
  if slope < 0.25*icpnom or slope > 4*icpnom
    echo "error: charge slope $&slope A against $&icpnom A expected"
    quit 1
  end
  let zerops = zero*1e12
  set spe{$case} = $&zerops

  * Pulse width at offset 0, first case only
  if $case = 0
    let uprise = -1
    let upfall = -1
    let dnrise = -1
    let dnfall = -1
    meas tran uprise when v(up)=$&vth rise=1 td=$&twin
    meas tran upfall when v(up)=$&vth fall=1 td=$&twin
    meas tran dnrise when v(dn)=$&vth rise=1 td=$&twin
    meas tran dnfall when v(dn)=$&vth fall=1 td=$&twin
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

let spelow = $spe0
let spehigh = $spe1
let spe32 = $spe2
echo "spe_signed_low_ps = $&spelow"
echo "spe_signed_high_ps = $&spehigh"
echo "spe_signed_code32_ps = $&spe32"
let spelow = abs(spelow)
let spehigh = abs(spehigh)
let spe32 = abs(spe32)
echo "static_phase_error_ps = $&spelow"
echo "static_phase_error_ps = $&spehigh"
echo "static_phase_error_ps = $&spe32"
.endc
.end
