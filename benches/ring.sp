ring bench: regulator, ring, lvlshift and div2 over every band and the control range
.include ../circuits/regulator.sp
.include ../circuits/ring.sp
.include ../circuits/lvlshift.sp
.include ../circuits/div2.sp
.include ../circuits/outbuf.sp

.param vctl=0.9 b0=1 b1=1 b2=1 regon=1 vrail=0.8 rdrive=1e9
* regulated=0 drives the rail to the control voltage everywhere, for runs without a working regulator
.param regulated=1
vmode mode 0 {regulated}

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en 0 {regon*vdd}
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}

* REGULATOR
* vctl stands in for the loop filter, whose resistor sets the source impedance
vctl ctl 0 {vctl}
rfilt ctl vref 4.5k
iref ibias 0 {20u*vdd/1.2}
xreg vref rail en ibias vdd 0 regulator

* The sweep drives the rail through rdrive with the regulator disabled, because
* the regulator takes about 100 ns to settle after the ring starts.
vdrive drive 0 {vrail}
rdrive drive rail {rdrive}

* RING AND ITS LOADS
* vsense only reads the ring's own share of the rail current
vsense rail rail_ring 0
xring rail_ring band0 band1 band2 p0 p1 p2 vdd 0 ring
xls p0 p1 clk clkb rail vdd vdd 0 lvlshift
cclk clk 0 10f    $ 50 um to div2 and outbuf
cclkb clkb 0 2f   $ 10 um of wire
xout clk 0 vdd 0 clk_out vdd 0 outbuf
cspine clk_out 0 100f

* DIVIDER
* divchain and prescaler are a capacitor here. With both as transistors a tt run of this
* bench was on course for well over an hour, against the 30 minutes a bench may take.
xdiv clk vdd half halfb vdd 0 div2
chalf half 0 20f  $ divchain and prescaler clock inputs and 50 um of wire
chalfb halfb 0 2f $ 10 um of wire

* The ring starts from its metastable operating point, so a one-shot kick on p0 starts it.
ikick 0 p0 pulse(0 1m 0.1n 50p 50p 300p 1)

* Last edge that a sweep point reads. With autostop set, a run ends at the time point after it
* instead of at tstop, which leaves every earlier point as it was.
.meas tran sweep_end when v(clk)={vdd/2} rise=8

.option method=trap

.control
set num_threads=1

let npoints = 48
let band_list = vector(npoints)
let vctl_list = vector(npoints)
let rail_list = vector(npoints)
let freq_list = vector(npoints)
let duty_list = vector(npoints)
let iring_list = vector(npoints)
let reg_rail = vector(2)
let reg_freq = vector(2)
let div_ratio = -1
let supply = -1
let index = 0
let last_freq = 1.8e9
let band = 7
let step = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let control = 0
let bit = 0
let rail_set = 0
let tstop = 0
let side = 0
let regulated = 1

op
let regulated = v(mode)

* RANGE ENDS THROUGH THE REGULATOR
* band 7 at the top of the control range, then band 0 at the bottom
while side < 2
  let bit = 1 - side
  let control = 0.9 - 0.25 * side
  alterparam b0 = $&bit
  alterparam b1 = $&bit
  alterparam b2 = $&bit
  alterparam vctl = $&control
  if regulated > 0.5
    alterparam regon = 1
    alterparam rdrive = 1e9
  else
    alterparam regon = 0
    alterparam rdrive = 1
    alterparam vrail = $&control
  end
  let tstop = 150e-9 + 40e-9 * side
  reset
  tran 20p $&tstop

  * A vector named after a node hides the node from v(), so the threshold is not called half.
  let vmid = v(vdd)[0] / 2
  let const.supply = v(vdd)[0]
  let t_start = -1
  let t_end = -1
  let rail_avg = -1
  meas tran t_start when v(clk)=$&vmid rise=1 td=130n > /dev/null
  meas tran t_end when v(clk)=$&vmid rise=6 td=130n > /dev/null
  if t_start < 0 | t_end < 0
    echo "ERROR: no clock edges through the regulator at vctl $&control"
    quit 1
  end
  meas tran rail_avg avg v(rail) from=$&t_start to=$&t_end > /dev/null
  if rail_avg < 0
    echo "ERROR: no rail average through the regulator at vctl $&control"
    quit 1
  end
  let const.reg_rail[side] = rail_avg
  let const.reg_freq[side] = 5 / (t_end - t_start)

  * DIVIDER CHECK
  * 10 periods of div2 must span exactly 20 periods of its input
  if side = 0
    let d_start = -1
    let d_end = -1
    let c_start = -1
    let c_end = -1
    meas tran d_start when v(half)=$&vmid rise=1 td=120n > /dev/null
    meas tran d_end when v(half)=$&vmid rise=11 td=120n > /dev/null
    if d_start > 0
      meas tran c_start when v(clk)=$&vmid rise=1 td=$&d_start > /dev/null
      meas tran c_end when v(clk)=$&vmid rise=21 td=$&d_start > /dev/null
    end
    if d_start > 0 & d_end > 0 & c_start > 0 & c_end > 0
      let const.div_ratio = (d_end - d_start) / (c_end - c_start)
    else
      let const.div_ratio = 0
    end
  end
  let side = side + 1
end

* BAND SWEEP ON A DRIVEN RAIL
* rails are spread evenly between the two regulated ends, one for each control step of 50 mV
alterparam regon = 0
alterparam rdrive = 1
option autostop
while band >= 0
  let bit2 = floor(band / 4)
  let bit1 = floor(band / 2) - 2 * bit2
  let bit0 = band - 2 * floor(band / 2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  let step = 0

  while step < 6
    let control = 0.9 - 0.05 * step
    let rail_set = reg_rail[0] - (reg_rail[0] - reg_rail[1]) * step / 5
    alterparam vrail = $&rail_set

    * skip 2 cycles and average 5, at 50 steps a cycle of the expected frequency
    let tstop = 2e-9 + 1.4 * 8 / last_freq
    let tstep = 1 / (50 * last_freq)
    reset
    tran $&tstep $&tstop

    let vmid = v(vdd)[0] / 2
    let t_start = -1
    let t_end = -1
    meas tran t_start when v(clk)=$&vmid rise=3 > /dev/null
    meas tran t_end when v(clk)=$&vmid rise=8 > /dev/null
    if t_start < 0 | t_end < 0
      echo "ERROR: no clock edges at band $&band, rail $&rail_set"
      quit 1
    end
    let period = (t_end - t_start) / 5

    * high time summed over the same 5 cycles
    let high_time = 0
    let cycle = 3
    while cycle < 8
      let t_rise = -1
      let t_fall = -1
      meas tran t_rise when v(clk)=$&vmid rise=$&cycle > /dev/null
      meas tran t_fall when v(clk)=$&vmid fall=1 td=$&t_rise > /dev/null
      if t_rise < 0 | t_fall < 0 | t_fall > t_end
        echo "ERROR: no falling clock edge at band $&band, rail $&rail_set"
        quit 1
      end
      let high_time = high_time + t_fall - t_rise
      let cycle = cycle + 1
    end
    let iring_avg = 0
    meas tran iring_avg avg i(vsense) from=$&t_start to=$&t_end > /dev/null

    let const.band_list[index] = band
    let const.vctl_list[index] = control
    let const.rail_list[index] = rail_set
    let const.freq_list[index] = 1 / period
    let const.duty_list[index] = high_time / (t_end - t_start)
    let const.iring_list[index] = iring_avg
    * the next rail down is slower by up to 1.2
    let last_freq = 1 / period / 1.2
    let index = index + 1
    let step = step + 1
  end

  let last_freq = freq_list[index - 6] / 1.3
  let band = band - 1
end

* DATA FOR THE POST SCRIPT
setplot new
let point = vector(npoints)
let band_no = const.band_list
let vctl_v = const.vctl_list
let rail_v = const.rail_list
let freq_hz = const.freq_list
let duty_ratio = const.duty_list
let iring_a = const.iring_list
let div_ratio_out = const.div_ratio + 0 * point
let supply_v = const.supply + 0 * point
let reg_top_rail = const.reg_rail[0] + 0 * point
let reg_top_freq = const.reg_freq[0] + 0 * point
let reg_bottom_rail = const.reg_rail[1] + 0 * point
let reg_bottom_freq = const.reg_freq[1] + 0 * point
set wr_vecnames
set wr_singlescale
wrdata ring_sweep.dat band_no vctl_v rail_v freq_hz duty_ratio iring_a div_ratio_out supply_v reg_top_rail reg_top_freq reg_bottom_rail reg_bottom_freq
.endc
.end
