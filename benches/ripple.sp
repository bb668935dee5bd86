ripple bench: output phase deviation for 10 mV peak at 40 MHz on the supply
.include ../circuits/bias.sp
.include ../circuits/regulator.sp
.include ../circuits/lpf.sp
.include ../circuits/ring.sp
.include ../circuits/lvlshift.sp
.include ../circuits/div2.sp

.param vlock=0.82 ripple=0.01 b0=0 b1=0 b2=1

* SUPPLY
* vdd is the only supply, so the ripple reaches bias, regulator, band decoder and lvlshift alike
vdd vdd 0 dc {vdd} sin({vdd} {ripple} 40meg 0 0 0)
vnom nom 0 {vdd}

* BIAS AND REGULATOR
xbias vdd vbg ibias_cp ibias_reg vdd 0 bias
xpcp ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=8u l=1u ng=4   $ pump input diode
xreg vref rail vdd ibias_reg vdd 0 regulator

* LOOP FILTER
* The pump is far too slow to follow 40 MHz, so the filter is held at the lock
* voltage from the C1 side and vref sees the 4.5 kohm and C2 of the real filter.
vhold c1 0 {vlock}
xlpf vref c1 0 lpf

* RING
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
xring rail band0 band1 band2 p0 p1 p2 vdd 0 ring
xls p0 p1 clk clkb rail vdd 0 lvlshift
xdiv clk half halfb vdd 0 div2
cclk clk 0 10f    $ outbuf input and 50 um of wire
cclkb clkb 0 2f   $ 10 um of wire
chalf half 0 10f  $ divchain and prescaler inputs with wire
chalfb halfb 0 2f $ 10 um of wire

* The ring starts from its metastable operating point, so a one-shot kick on p0 starts it.
ikick 0 p0 pulse(0 1m 0.1n 50p 50p 300p 1)

.option method=trap

.control
set num_threads=1

let edges = 120
let quiet_times = vector(edges)
let ripple_times = vector(edges)
let side = 0
let run = 0
let k = 0
let edge = 0
let level = 0
let lock = 0
let half = 0
let t_start = 0
let t_end = 0
let t_edge = 0
let railmean = 0
let band = 0
let tries = 0
let settled = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let low_lock = 0
let high_lock = 0

* BAND AND LOCK VOLTAGE
* Band 4 is tried first. Two short quiet runs at 0.75 and 0.85 V on vref give a
* straight line to 1.0 GHz, and the band moves by one while that voltage falls
* outside the lock window of 0.66 to 0.74 VDD, as the band search would.
alterparam ripple = 0
let probe = vector(2)
let probe_freq = vector(2)
let probe[0] = 0.75
let probe[1] = 0.85
let band = 4
while settled = 0
  let bit2 = floor(band / 4)
  let bit1 = floor(band / 2) - 2 * bit2
  let bit0 = band - 2 * floor(band / 2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  let side = 0
  while side < 2
    let level = probe[side]
    alterparam vlock = $&level
    reset
    tran 20p 110n
    let half = v(nom)[0] / 2
    let t_start = -1
    let t_end = -1
    meas tran t_start when v(clk)=$&half rise=1 td=70n > /dev/null
    meas tran t_end when v(clk)=$&half rise=11 td=70n > /dev/null
    if t_start < 0 | t_end <= t_start
      echo "ERROR: no clock at band $&band, vref $&level"
      quit 1
    end
    let const.probe_freq[side] = 10 / (t_end - t_start)
    let side = side + 1
  end
  if probe_freq[1] <= probe_freq[0]
    echo "ERROR: ring frequency does not rise with the rail"
    quit 1
  end
  let lock = probe[0] + (1e9 - probe_freq[0]) * (probe[1] - probe[0]) / (probe_freq[1] - probe_freq[0])
  let low_lock = 0.66 * v(nom)[0]
  let high_lock = 0.74 * v(nom)[0]
  let settled = 1
  if tries < 2 & lock > high_lock & band < 7
    let band = band + 1
    let settled = 0
  end
  if tries < 2 & lock < low_lock & band > 0
    let band = band - 1
    let settled = 0
  end
  let tries = tries + 1
end
if lock < 0.65
  let lock = 0.65
end
if lock > 0.90
  let lock = 0.90
end
echo "ripple_band = $&band"
echo "lock_vref_v = $&lock"
alterparam vlock = $&lock

* EDGE TIMES
* 150 ns lets the regulator and the lvlshift coupling settle. The next 120 rising
* edges (4.8 ripple periods at 1.0 GHz) are kept, and the quiet run repeats this
* with no ripple to show the floor of the measurement.
while run < 2
  if run = 0
    alterparam ripple = 0
  else
    alterparam ripple = 0.01
  end
  reset
  tran 20p 280n
  let half = v(nom)[0] / 2
  let k = 0
  while k < edges
    let edge = k + 1
    let t_edge = -1
    meas tran t_edge when v(clk)=$&half rise=$&edge td=150n > /dev/null
    if t_edge < 0
      echo "ERROR: only $&k clock edges after settling"
      quit 1
    end
    if run = 0
      let const.quiet_times[k] = t_edge
    else
      let const.ripple_times[k] = t_edge
    end
    let k = k + 1
  end
  let railmean = -1
  meas tran railmean avg v(rail) from=150n to=280n > /dev/null
  if railmean < 0
    echo "ERROR: no rail average"
    quit 1
  end
  if run = 0
    echo "rail_quiet_v = $&railmean"
  else
    echo "rail_ripple_v = $&railmean"
  end
  let run = run + 1
end

* DATA FOR THE POST SCRIPT
setplot new
let quiet_s = const.quiet_times
let ripple_s = const.ripple_times
set wr_vecnames
set wr_singlescale
wrdata ripple_edges.dat quiet_s ripple_s
.endc
.end
