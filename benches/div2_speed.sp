div2 speed bench
.include ../circuits/div2.sp

.param period=500p

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclock source 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
rsource source clk 50

* DIVIDER AND ITS LOADS
xdiv clk vdd half halfb vdd 0 div2
chalf half 0 20f  $ divchain and prescaler clock inputs and 50 um of wire, as in the ring bench
chalfb halfb 0 2f $ 10 um of wire

.option method=trap

.control
set num_threads=1

* FREQUENCY SWEEP
* From 1.5 GHz up in 100 MHz steps, 40 input cycles each. After ten settling cycles, ten periods
* of half must span exactly twenty of clk, as in the ring bench.
let frequency_mhz = 1500
let last_good_mhz = 0
while frequency_mhz < 6000
  let period = 1 / (frequency_mhz * 1e6)
  alterparam period = $&period
  reset
  let step = period / 100
  let stop = 40 * period
  tran $&step $&stop 0 $&step

  let threshold = v(vdd)[0] / 2
  let settle = 10 * period
  let d_start = -1
  let d_end = -1
  let c_start = -1
  let c_end = -1
  let ratio = 0
  * Rising edges of half after the settling cycles are counted first, so that no measure
  * runs out of the interval once the divider has stopped.
  let above = v(half) gt threshold
  let late = time gt settle
  let points = length(above)
  let rising = ((above[1,points-1] - above[0,points-2]) gt 0) * late[1,points-1]
  let edges = mean(rising) * (points - 1)
  if edges > 11.5
    meas tran d_start when v(half)=$&threshold rise=1 td=$&settle > /dev/null
    meas tran d_end when v(half)=$&threshold rise=11 td=$&settle > /dev/null
  end
  if d_start > 0 & d_end > 0
    meas tran c_start when v(clk)=$&threshold rise=1 td=$&d_start > /dev/null
    meas tran c_end when v(clk)=$&threshold rise=21 td=$&d_start > /dev/null
    if c_start > 0 & c_end > 0
      let ratio = (d_end - d_start) / (c_end - c_start)
    end
  end
  * Near the limit half still crosses mid-supply while it reaches only about 60 % of vdd, which
  * divchain's input can't take, so it must also reach 10 % and 90 % of vdd.
  meas tran half_low min v(half) from=$&settle to=$&stop > /dev/null
  meas tran half_high max v(half) from=$&settle to=$&stop > /dev/null
  let full_swing = 0
  if half_low < 0.2 * threshold & half_high > 1.8 * threshold
    let full_swing = 1
  end
  echo "frequency_mhz = $&frequency_mhz ratio = $&ratio low = $&half_low high = $&half_high"
  if abs(ratio - 1) > 0.01 | full_swing = 0
    break
  end
  let last_good_mhz = frequency_mhz
  let frequency_mhz = frequency_mhz + 100
end

* The sweep stops at 5.9 GHz, where the 50 ps edges leave the clock little flat top.
echo "div2_fmax_mhz = $&last_good_mhz"
quit 0
.endc
.end
