ripple bench: output phase deviation for 10 mV peak at 40 MHz on the supply
.include ../circuits/bias.sp
.include ../circuits/regulator.sp
.include ../circuits/lpf.sp
.include ../circuits/ring.sp
.include ../circuits/lvlshift.sp
.include ../circuits/div2.sp
.include ../circuits/outbuf.sp

.param vlock=0.82 b0=0 b1=0 b2=1 regon=1 vrail=0.8 rdrive=1e9
.param ripple_reg=0 ripple_dec=0 ripple_ls=0 ripple_div=0 ripple_out=0

* SUPPLIES
* Every path has its own copy of the supply, so that its share is measured by rippling it alone.
* The ripple starts at its mean, because the operating point is taken at the first instant and
* a start at the crest leaves the RC supply filters 10 mV high, decaying over 100 ns.
vdd_reg vdd_reg 0 dc {vdd} sin({vdd} {ripple_reg} 40meg 0 0 0)
vdd_dec vdd_dec 0 dc {vdd} sin({vdd} {ripple_dec} 40meg 0 0 0)
vdd_ls vdd_ls 0 dc {vdd} sin({vdd} {ripple_ls} 40meg 0 0 0)
vdd_div vdd_div 0 dc {vdd} sin({vdd} {ripple_div} 40meg 0 0 0)
vdd_out vdd_out 0 dc {vdd} sin({vdd} {ripple_out} 40meg 0 0 0)
vnom nom 0 {vdd}

* BIAS AND REGULATOR
ven en 0 {regon*vdd}
xbias en vbg ibias_cp ibias_reg vdd_reg 0 bias
xpcp ibias_cp ibias_cp vdd_reg vdd_reg sg13_lv_pmos w=8u l=1u ng=4   $ pump input diode
xreg vref rail en ibias_reg vdd_reg 0 regulator

* LOOP FILTER
* The pump is far too slow to follow 40 MHz, so the filter is held at the lock
* voltage from the C1 side and vref sees the 4.5 kohm and C2 of the real filter.
vhold c1 0 {vlock}
xlpf vref c1 0 lpf

* The lock search drives the rail through rdrive with the regulator off, because
* the regulator takes about 100 ns to settle after the ring starts.
vdrive drive 0 {vrail}
rdrive drive rail {rdrive}

* RING AND LEVEL SHIFTER
* The band bits come from logic on vdd, so they ripple with the decoder's supply.
vb0 band0 0 dc {b0*vdd} sin({b0*vdd} {b0*ripple_dec} 40meg 0 0 0)
vb1 band1 0 dc {b1*vdd} sin({b1*vdd} {b1*ripple_dec} 40meg 0 0 0)
vb2 band2 0 dc {b2*vdd} sin({b2*vdd} {b2*ripple_dec} 40meg 0 0 0)
xring rail band0 band1 band2 p0 p1 p2 vdd_dec 0 ring
xls p0 p1 clk clkb rail vdd_ls 0 lvlshift
cclk clk 0 10f    $ 50 um to div2 and outbuf
cclkb clkb 0 2f   $ 10 um of wire

* DIVIDER
* div2 is off the clk_out path, so its divchain and prescaler load is a capacitor here.
xdiv clk half halfb vdd_div 0 div2
chalf half 0 10f  $ divchain and prescaler clock inputs with wire
chalfb halfb 0 2f $ 10 um of wire

* OUTPUT BUFFER
* gate is a logic high from the sequencer, so it follows the buffer's supply
xout clk 0 vdd_out 0 clk_out vdd_out 0 outbuf
cspine clk_out 0 100f

* The ring starts from its metastable operating point, so a one-shot kick on p0 starts it.
ikick 0 p0 pulse(0 1m 0.1n 50p 50p 300p 1)

.option method=trap

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

let rail_offset = vector(3)
let const.rail_offset[0] = -0.07
let const.rail_offset[1] = 0
let const.rail_offset[2] = 0.07
* Values that must outlive a run are set in the const plot, because a plain let after
* a run creates a new vector in that run's plot.
let band_freq = vector(24)
let band = 0
let side = 0
let index = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let rail_set = 0
let last_freq = 0.15e9
let tstop = 0
let vmid = 0
let rail_mid = 0

* RAIL AT THE MIDDLE PRESET
* The regulator's own copy error moves the band search, so the search rail is measured.
alterparam vlock = 0.82
reset
tran 20p 110n
let const.vmid = v(nom)[0] / 2
let rail_measured = -1
meas tran rail_measured avg v(rail) from=70n to=110n > /dev/null
let const.rail_mid = rail_measured
if rail_mid < 0.5
  echo "ERROR: no rail at the middle preset"
  quit 1
end
echo "rail_middle_preset_v = $&rail_mid"

* TUNING AROUND THE PRESETS
* Every band is run at the middle preset rail and 70 mV either side.
alterparam regon = 0
alterparam rdrive = 1
while band < 8
  let bit2 = floor(band / 4)
  let bit1 = floor(band / 2) - 2 * bit2
  let bit0 = band - 2 * floor(band / 2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  let const.side = 0
  while side < 3
    let rail_set = rail_mid + rail_offset[side]
    alterparam vrail = $&rail_set
    reset
    let tstop = 2e-9 + 1.4 * 13 / last_freq
    tran 20p $&tstop
    let t_start = -1
    let t_end = -1
    meas tran t_start when v(clk)=$&vmid rise=4 > /dev/null
    meas tran t_end when v(clk)=$&vmid rise=12 > /dev/null
    if t_start < 0 | t_end <= t_start
      echo "ERROR: no clock at band $&band, rail $&rail_set"
      quit 1
    end
    let const.band_freq[index] = 8 / (t_end - t_start)
    let const.last_freq = 8 / (t_end - t_start)
    let const.index = index + 1
    let const.side = side + 1
  end
  * the next band at its lowest rail is faster than this one there
  let const.last_freq = band_freq[3 * band]
  let const.band = band + 1
end

* LOWEST LOCK POINT
* For every N the band nearest the target at the middle preset is kept, and the
* loop locks where a parabola through its three points meets the target.
let target = 600e6
let lock_rail = 10
let lock_band = -1
let lock_target = 0
let lock_gain = 0
while target < 1050e6
  let best = -1
  let best_error = 1e12
  let band = 0
  while band < 8
    let miss = abs(band_freq[3 * band + 1] - target)
    if miss < best_error
      let best = band
      let best_error = miss
    end
    let band = band + 1
  end
  let f_low = band_freq[3 * best]
  let f_mid = band_freq[3 * best + 1]
  let f_high = band_freq[3 * best + 2]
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
  let target = target + 100e6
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

* RUNS THROUGH THE REGULATOR
* 80 ns lets the regulator settle; 105 ns of clk_out follow. The quiet run is the
* reference for every other run, edge by edge, so the settling that all runs share cancels.
reset
tran 20p 185n 80n
wrdata ripple_quiet.dat v(clk_out) v(nom) v(rail)

alterparam ripple_reg = 0.01
alterparam ripple_dec = 0.01
alterparam ripple_ls = 0.01
alterparam ripple_div = 0.01
alterparam ripple_out = 0.01
reset
tran 20p 185n 80n
wrdata ripple_total.dat v(clk_out) v(nom) v(rail)

* ONE PATH AT A TIME
alterparam ripple_dec = 0
alterparam ripple_ls = 0
alterparam ripple_div = 0
alterparam ripple_out = 0
reset
tran 20p 185n 80n
wrdata ripple_rail.dat v(clk_out) v(nom) v(rail)

alterparam ripple_reg = 0
alterparam ripple_ls = 0.01
reset
tran 20p 185n 80n
wrdata ripple_lvlshift.dat v(clk_out) v(nom) v(rail)

alterparam ripple_ls = 0
alterparam ripple_dec = 0.01
reset
tran 20p 185n 80n
wrdata ripple_decoder.dat v(clk_out) v(nom) v(rail)

alterparam ripple_dec = 0
alterparam ripple_div = 0.01
reset
tran 20p 185n 80n
wrdata ripple_div2.dat v(clk_out) v(nom) v(rail)

alterparam ripple_div = 0
alterparam ripple_out = 0.01
reset
tran 20p 185n 80n
wrdata ripple_outbuf.dat v(clk_out) v(nom) v(rail)
.endc
.end
