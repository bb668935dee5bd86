detector and pump bench
.include ../circuits/refbuf.sp
.include ../circuits/pfd.sp
.include ../circuits/cpump.sp
.include ../circuits/lpf.sp
.include ../circuits/presets.sp

.param code=76 vstart=0.75 dcmode=0 updc=1
.param tper=20n tstep=37.5p tfirst=-300p
.param vdc=1.14              $ supply of the static sweeps, the low end of the range
.param vbgnom=0.616          $ vbg at tt
.param supply={dcmode == 1 ? vdc : vdd}
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

* SUPPLY, CODE AND CONTROLS
vdd vdd 0 {supply}
vhold hold 0 0
vc0 ic0 0 {supply*bit(code, 0)}
vc1 ic1 0 {supply*bit(code, 1)}
vc2 ic2 0 {supply*bit(code, 2)}
vc3 ic3 0 {supply*bit(code, 3)}
vc4 ic4 0 {supply*bit(code, 4)}
vc5 ic5 0 {supply*bit(code, 5)}
vc6 ic6 0 {supply*bit(code, 6)}

ib ibias 0 4u                $ k vbg / R_b, which does not follow the supply

.if (dcmode == 1)

* STATIC PUMP CURRENTS
* One side of the pump is held on while vforce sets out.
vforce force 0 0.82
vsense force out 0
vup up 0 {supply*updc}
vupb upb 0 {supply*(1 - updc)}
vdn dn 0 {supply*(1 - updc)}
vdnb dnb 0 {supply*updc}
xpump up upb dn dnb out ic0 ic1 ic2 ic3 ic4 ic5 ic6 ibias hold vdd 0 cpump

.else

* CLOCK SOURCES
* div runs tstep slower than ref, so its offset grows by tstep every cycle.
vref refsrc 0 pulse(0 {supply} 2n 100p 100p {tper/2-100p} {tper})
vdiv divsrc 0 pulse(0 {supply} {2n+tfirst} 100p 100p {tper/2-100p} {tper+tstep})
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
vsel0 sel0 0 {supply}        $ middle preset selected
vsel1 sel1 0 0
.ic v(vctrl)={vstart} v(c1)={vstart}

.endif

* The step at the edges is set by truncation error, so the ceiling can stay at 100 ps in
* the quiet part of each cycle. The default trtol and chgtol left up to 0.27 fC of
* numerical charge a cycle (cpump-bench-timestep.md).
.option method=trap trtol=1 reltol=1e-4 chgtol=1e-16
.control
set num_threads=1

* STATIC CURRENTS, MATCH AND HEADROOM
* Each code is swept over the control range at 1.14 V, once with up on and once with dn
* on. Headroom is Vds minus Vdsat of the up source, the dn sink and the dn switch, which
* runs saturated as the sink's cascode.
alterparam dcmode=1
let worstmismatch = 0
let sourcehigh = 1
let sourcelow = 1
let sinkhigh = 1
let sinklow = 1
let cascodelow = 1
foreach icode 32 76 100
  alterparam code=$icode
  alterparam updc=1
  reset
  save i(vsense) @n.xpump.xpsrc.nsg13_lv_pmos[vds] @n.xpump.xpsrc.nsg13_lv_pmos[vdss]
  dc vforce 0.65 0.90 0.01
  let iup = -i(vsense)
  let source = @n.xpump.xpsrc.nsg13_lv_pmos[vds] - @n.xpump.xpsrc.nsg13_lv_pmos[vdss]
  if length(iup) < 26 or length(source) < 26
    echo "error: up sweep at code $icode is short"
    quit 1
  end
  let icpcenter = iup[17]*1e6
  echo "icp_code{$icode}_ua = $&icpcenter"
  if source[25] < sourcehigh
    let sourcehigh = source[25]
  end
  if source[0] < sourcelow
    let sourcelow = source[0]
  end
  set upplot = $curplot

  alterparam updc=0
  reset
  save i(vsense) @n.xpump.xnsrc.nsg13_lv_nmos[vds] @n.xpump.xnsrc.nsg13_lv_nmos[vdss] @n.xpump.xnsw.nsg13_lv_nmos[vds] @n.xpump.xnsw.nsg13_lv_nmos[vdss]
  dc vforce 0.65 0.90 0.01
  let iup = {$upplot}.iup
  let idn = i(vsense)
  let sink = @n.xpump.xnsrc.nsg13_lv_nmos[vds] - @n.xpump.xnsrc.nsg13_lv_nmos[vdss]
  let cascode = @n.xpump.xnsw.nsg13_lv_nmos[vds] - @n.xpump.xnsw.nsg13_lv_nmos[vdss]
  if length(idn) < 26 or length(sink) < 26 or length(cascode) < 26
    echo "error: dn sweep at code $icode is short"
    quit 1
  end
  if sink[25] < sinkhigh
    let sinkhigh = sink[25]
  end
  if sink[0] < sinklow
    let sinklow = sink[0]
  end
  if cascode[0] < cascodelow
    let cascodelow = cascode[0]
  end
  let mismatch = 200*(iup - idn)/(iup + idn)
  let codemismatch = vecmax(abs(mismatch))
  if codemismatch > worstmismatch
    let worstmismatch = codemismatch
  end
end
echo "updn_mismatch_pct = $&worstmismatch"
let sourcehigh = sourcehigh*1e3
let sourcelow = sourcelow*1e3
let sinkhigh = sinkhigh*1e3
let sinklow = sinklow*1e3
let cascodelow = cascodelow*1e3
echo "source_headroom_090_mv = $&sourcehigh"
echo "source_headroom_065_mv = $&sourcelow"
echo "sink_headroom_090_mv = $&sinkhigh"
echo "sink_headroom_065_mv = $&sinklow"
echo "sink_cascode_headroom_065_mv = $&cascodelow"

* STATIC PHASE ERROR
* Each case is one run of thirteen reference cycles. The first four settle the pump and
* the rest sweep the div offset from -150 to +150 ps in 37.5 ps steps. Some mismatch
* samples at code 32 need four cycles before the charge per cycle settles.
alterparam dcmode=0
set error0 = 0
set error1 = 0
foreach case 0 1 2
  if $case = 0
    alterparam code=76
    alterparam vstart=0.75
    set icode = 76
  end
  if $case = 1
    alterparam code=76
    alterparam vstart=0.89
    set icode = 76
  end
  if $case = 2
    alterparam code=32
    set icode = 32
    if abs($error0) > abs($error1)
      alterparam vstart=0.75
    else
      alterparam vstart=0.89
    end
  end
  reset
  tran 5p 266n 0 100p

  meas tran vddnow find v(vdd) at=1n
  let vth = vddnow/2
  let ncycles = 9
  let offset = vector(ncycles)
  let charge = vector(ncycles)
  let leakage = 0
  let k = 0
  while k < ncycles
    let edge = k + 5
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
    let leakage = leakage + qleak/(ncycles*(tstop - tstart))
    if k = 4
      let twindow = tref - 1n
    end
    let k = k + 1
  end
  let leakna = leakage*1e9
  set leak{$case} = $&leakna

  * Zero crossing
  * The charge may bend away from the centre, so it need only rise at every step, and the
  * zero comes from a line through the two points either side of the sign change.
  let cross = -1
  let k = 0
  while k < ncycles - 1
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
  if first > ncycles - 4
    let first = ncycles - 4
  end
  let tnear = vector(4)
  let qnear = vector(4)
  let k = 0
  while k < 4
    let tnear[k] = offset[first + k]
    let qnear[k] = charge[first + k]
    let k = k + 1
  end
  let tmean = mean(tnear)
  let qmean = mean(qnear)
  let dt = tnear - tmean
  let slope = mean(dt*(qnear - qmean))/mean(dt*dt)
  let zero = tmean - qmean/slope
  let icpnom = $icode*0.25e-6
  if slope < 0.25*icpnom or slope > 4*icpnom
    echo "error: charge slope $&slope A against $&icpnom A expected"
    quit 1
  end
  let zerops = zero*1e12
  set error{$case} = $&zerops

  * Pulse width at offset 0, first case only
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
