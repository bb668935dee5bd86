* ZERO OF THE FILTER CHARGE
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
