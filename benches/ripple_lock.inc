.include ripple_netlist.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Values that must outlive a run are set in the const plot, because a plain let after
* a run creates a new vector in that run's plot.
let mid_freq = vector(8)
let low_freq = 0 * vector(8)
let high_freq = 0 * vector(8)
let band = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let rail_set = 0
let guess = 0
let tstop = 0
let tstep = 0
let vmid = 0
let rail_mid = 0
let candidate_band = vector(2)
let candidate_target = vector(2)
let candidate = 0
let side = 0

* RAIL AT THE MIDDLE PRESET
* The regulator's own copy error moves the band search, so the search rail is measured.
alterparam vlock = 0.82
reset
tran 20p 100n
let const.vmid = v(nom)[0] / 2
let rail_measured = -1
meas tran rail_measured avg v(rail) from=70n to=100n > /dev/null
let const.rail_mid = rail_measured
if rail_mid < 0.5
  echo "ERROR: no rail at the middle preset"
  quit 1
end
echo "rail_middle_preset_v = $&rail_mid"

* BANDS AT THE MIDDLE PRESET
* Five periods after two for start-up, at 50 steps a period of the expected frequency.
* Band 7 is expected at 900 MHz, below every corner, so that its run is long enough.
alterparam regon = 0
alterparam rdrive = 1
alterparam vrail = $&rail_mid
option autostop
let const.guess = 0.9e9
let const.band = 7
while band >= 0
  let bit2 = floor(band / 4)
  let bit1 = floor(band / 2) - 2 * bit2
  let bit0 = band - 2 * floor(band / 2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  let const.tstop = 2e-9 + 1.4 * 8 / guess
  let const.tstep = 1 / (50 * guess)
  reset
  tran $&tstep $&tstop
  let t_start = -1
  let t_end = -1
  meas tran t_start when v(clk)=$&vmid rise=3 > /dev/null
  meas tran t_end when v(clk)=$&vmid rise=8 > /dev/null
  if t_start < 0 | t_end <= t_start
    echo "ERROR: no clock at band $&band, rail $&rail_mid"
    quit 1
  end
  let const.mid_freq[band] = 5 / (t_end - t_start)
  * the next band down is slower by about 1.22
  let const.guess = 5 / (t_end - t_start) / 1.1
  let const.band = band - 1
end

* CANDIDATES FOR THE LOWEST LOCK POINT
* For every N the band nearest the target at the middle preset is kept. A relative gain
* of 3.4 /V ranks the lock rails, and the two lowest are then fitted from runs 70 mV either side.
let target = 600e6
let first_target = 0
let first_band = -1
let first_rail = 10
let second_target = 0
let second_band = -1
let second_rail = 10
while target < 1050e6
  let best = -1
  let best_error = 1e12
  let scan = 0
  while scan < 8
    let miss = abs(mid_freq[scan] - target)
    if miss < best_error
      let best = scan
      let best_error = miss
    end
    let scan = scan + 1
  end
  let estimate = rail_mid + (target - mid_freq[best]) / (3.4 * mid_freq[best])
  if estimate < first_rail
    let second_target = first_target
    let second_band = first_band
    let second_rail = first_rail
    let first_target = target
    let first_band = best
    let first_rail = estimate
  else
    if estimate < second_rail
      let second_target = target
      let second_band = best
      let second_rail = estimate
    end
  end
  let target = target + 100e6
end

* SIDE RUNS OF THE CANDIDATE BANDS
let const.candidate_band[0] = first_band
let const.candidate_band[1] = second_band
let const.candidate_target[0] = first_target
let const.candidate_target[1] = second_target
let const.candidate = 0
while candidate < 2
  let const.band = candidate_band[candidate]
  if low_freq[band] = 0
    let bit2 = floor(band / 4)
    let bit1 = floor(band / 2) - 2 * bit2
    let bit0 = band - 2 * floor(band / 2)
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    alterparam b2 = $&bit2
    let const.side = 0
    while side < 2
      let rail_set = rail_mid - 0.07 + 0.14 * side
      alterparam vrail = $&rail_set
      let const.guess = mid_freq[band] * (0.75 + 0.5 * side)
      let const.tstop = 2e-9 + 1.4 * 8 / guess
      let const.tstep = 1 / (50 * guess)
      reset
      tran $&tstep $&tstop
      let t_start = -1
      let t_end = -1
      meas tran t_start when v(clk)=$&vmid rise=3 > /dev/null
      meas tran t_end when v(clk)=$&vmid rise=8 > /dev/null
      if t_start < 0 | t_end <= t_start
        echo "ERROR: no clock at band $&band, rail $&rail_set"
        quit 1
      end
      if side = 0
        let const.low_freq[band] = 5 / (t_end - t_start)
      else
        let const.high_freq[band] = 5 / (t_end - t_start)
      end
      let const.side = side + 1
    end
  end
  let const.candidate = candidate + 1
end

* LOWEST LOCK POINT
* The loop locks where a parabola through the band's three points meets the target.
let lock_rail = 10
let lock_band = -1
let lock_target = 0
let lock_gain = 0
let candidate = 0
while candidate < 2
  let best = candidate_band[candidate]
  let target = candidate_target[candidate]
  let f_low = low_freq[best]
  let f_mid = mid_freq[best]
  let f_high = high_freq[best]
  let slope = (f_high - f_low) / 0.14
  let curve = (f_high + f_low - 2 * f_mid) / (2 * 0.0049)
  let discriminant = slope * slope + 4 * curve * (target - f_mid)
  if discriminant < 0 | slope <= 0
    echo "ERROR: band $&best does not reach $&target Hz near the middle preset"
    quit 1
  end
  let offset = 2 * (target - f_mid) / (slope + sqrt(discriminant))
  if abs(offset) > 0.1
    echo "ERROR: lock for $&target Hz falls $&offset V from the middle preset"
    quit 1
  end
  if rail_mid + offset < lock_rail
    let lock_rail = rail_mid + offset
    let lock_band = best
    let lock_target = target
    let lock_gain = (slope + 2 * curve * offset) / target
  end
  let candidate = candidate + 1
end
echo "lock_band = $&lock_band"
echo "lock_target_mhz = $&lock_target"
echo "lock_rail_v = $&lock_rail"
echo "relative_gain_per_v = $&lock_gain"

let bit2 = floor(lock_band / 4)
let bit1 = floor(lock_band / 2) - 2 * bit2
let bit0 = lock_band - 2 * floor(lock_band / 2)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
let vlock = lock_rail - rail_mid + 0.82
alterparam vlock = $&vlock
alterparam regon = 1
alterparam rdrive = 1e9

.include ripple_runs.inc
.endc
