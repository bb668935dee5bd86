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

.include pump_clocks.inc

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

.include pump_zero.inc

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
