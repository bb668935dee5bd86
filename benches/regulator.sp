regulator bench: loop response, supply rejection, noise, copy error and headroom with the ring load
.include ../circuits/bias.sp
.include ../circuits/regulator.sp
.include ../circuits/lpf.sp
.include ../circuits/ring.sp
.include ../circuits/lvlshift.sp
.include ../circuits/div2.sp

.param supply={vdd} vlock=0.82 vring=0 bandbit=0 vload=0.8 rload=1e6

* SUPPLY AND ENABLE
vdd vdd 0 dc {supply} ac 0
ven ensrc 0 {supply}
ren ensrc en 50

* BIAS
xbias en vbg ibias_cp ibias_reg vdd 0 bias
xpcp ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=8u l=1u ng=4   $ pump input diode

* LOOP FILTER
* The pump's output is a current source, so the filter is held from the C1 side
* and vref sees the filter resistor and C2 as in the loop.
vhold c1 0 dc {vlock} ac 0
xlpf vref c1 0 lpf

* REGULATOR AND ITS LOAD
* A running ring has no operating point for AC and noise, so it is replaced by
* the current and conductance measured below at the same rail voltage.
xreg vref rail en ibias_reg vdd 0 regulator
vload loadsrc 0 {vload}
rload rail loadsrc {rload}

* RING ON A DRIVEN RAIL
* This copy only measures the load. Its rail is held at 0 V during AC and noise.
vring ringrail 0 {vring}
vband bandsel 0 {bandbit*supply}
xring ringrail bandsel bandsel bandsel p0 p1 p2 vdd 0 ring
xls p0 p1 clk clkb ringrail vdd vdd 0 lvlshift
xdiv clk vdd half halfb vdd 0 div2
cclk clk 0 10f    $ outbuf input and 50 um of wire
cclkb clkb 0 2f   $ 10 um of wire
chalf half 0 10f  $ divchain and prescaler clock inputs with wire
chalfb halfb 0 2f $ 10 um of wire

* The ring starts from its metastable operating point, so a one-shot kick on p0 starts it.
ikick 0 p0 pulse(0 1m 0.1n 50p 50p 300p 1)

.option method=trap

.control
set num_threads=1

compose rail_points values 0.76 0.82 0.88
compose band_points values 0 7
let nbands = length(band_points)
let nrails = length(rail_points)
let ncases = nbands * nrails
let case_band = vector(ncases)
let case_rail = vector(ncases)
let case_current = vector(ncases)
let case_conductance = vector(ncases)
let side_current = vector(2)
let phase_margin_list = vector(ncases)
let bandwidth_list = vector(ncases)
let peaking_list = vector(ncases)
let offset_list = vector(ncases)
let psr_list = vector(ncases)
let noise_list = vector(ncases)
let headroom_list = vector(nbands)
let headroom_offset = vector(nbands)
let load_zero = 0
let load_resistance = 0
let copy_error = 0
let index = 0
let band_index = 0
let rail_index = 0
let side = 0
let band_number = 0
let bit = 0
let rail_set = 0
let tstop = 0
let vmid = 0

* RING LOAD
* Band 0 and band 7 bound the ring's current at every rail voltage. Each point is
* run 10 mV either side, which gives the conductance as well as the current.
while band_index < nbands
  let band_number = band_points[band_index]
  let bit = band_number / 7
  alterparam bandbit = $&bit
  let tstop = 120e-9
  let rail_index = 0
  while rail_index < nrails
    let side = 0
    while side < 2
      let rail_set = rail_points[rail_index] - 0.01 + 0.02 * side
      alterparam vring = $&rail_set
      reset
      tran 20p $&tstop
      let vmid = v(vdd)[0] / 2
      let t_start = -1
      let t_end = -1
      let ring_current = 1
      meas tran t_start when v(clk)=$&vmid rise=5 > /dev/null
      meas tran t_end when v(clk)=$&vmid rise=15 > /dev/null
      if t_start < 0 | t_end < 0
        echo "ERROR: no clock edges at band $&band_number, rail $&rail_set"
        quit 1
      end
      meas tran ring_current avg i(vring) from=$&t_start to=$&t_end > /dev/null
      let const.tstop = 1.3 * t_end
      if ring_current >= 0
        echo "ERROR: no ring current at band $&band_number, rail $&rail_set"
        quit 1
      end
      let const.side_current[side] = -ring_current
      let side = side + 1
    end
    let const.case_band[index] = band_number
    let const.case_rail[index] = rail_points[rail_index]
    let const.case_current[index] = mean(side_current)
    let const.case_conductance[index] = (side_current[1] - side_current[0]) / 0.02
    if case_conductance[index] <= 0
      echo "ERROR: ring current does not rise with the rail at band $&band_number"
      quit 1
    end
    let rail_index = rail_index + 1
    let index = index + 1
  end
  let band_index = band_index + 1
end
alterparam vring = 0
alterparam bandbit = 0

* LOAD SWEEP
* vref is set at each rail point in turn and the regulator carries that point's load.
setplot const
let index = 0
while index < ncases
  let rail_set = case_rail[index]
  let load_resistance = 1 / case_conductance[index]
  let load_zero = rail_set - case_current[index] * load_resistance
  alterparam vlock = $&rail_set
  alterparam vload = $&load_zero
  alterparam rload = $&load_resistance
  reset

  * copy error
  op
  let const.copy_error = v(rail) - v(vref)
  let const.offset_list[index] = copy_error

  * The loop gain is taken from the closed-loop response, T = H / (1 - H). vref and
  * the rail drive the two gates of one differential pair, so H = T / (1 + T) holds
  * to within the pair's common-mode rejection.
  alter vhold ac = 1
  alter vdd ac = 0
  ac dec 50 1e5 2e9
  let h = v(rail) / v(vref)
  let loop = h / (1 - h)
  let loop_mag = abs(loop)
  let loop_phase = 180 + 180 / pi * cph(loop)
  let h_db = db(h)
  let unity_hz = -1
  let bandwidth_hz = -1
  meas ac unity_hz when loop_mag=1 fall=1 > /dev/null
  meas ac bandwidth_hz when h_db=-3 fall=1 > /dev/null
  if unity_hz < 0 | bandwidth_hz < 0
    echo "ERROR: loop measurement failed at case $&index"
    quit 1
  end
  let margin = -999
  meas ac margin find loop_phase at=$&unity_hz > /dev/null
  if margin = -999
    echo "ERROR: phase margin measurement failed at case $&index"
    quit 1
  end
  let const.phase_margin_list[index] = margin
  let const.bandwidth_list[index] = bandwidth_hz
  let const.peaking_list[index] = vecmax(h_db)

  * supply rejection
  alter vhold ac = 0
  alter vdd ac = 1
  ac lin 1 40e6 40e6
  let const.psr_list[index] = vecmax(db(v(rail)))

  * Only the regulator's own noise counts here, so the filter resistor and the
  * load resistor are taken out of the total.
  alter vdd ac = 0
  alter vhold ac = 1
  noise v(rail) vhold lin 1 10e6 10e6 1
  let noise_total = onoise_spectrum
  let noise_filter = onoise_n.xlpf.xr1.nr1^2 + onoise_n.xlpf.xr2.nr1^2
  let noise_load = onoise_rload^2
  let noise_own = vecmax(sqrt(noise_total^2 - noise_filter - noise_load))
  if noise_own <= 0
    echo "ERROR: noise measurement failed at case $&index"
    quit 1
  end
  let const.noise_list[index] = noise_own
  setplot const

  let band_number = case_band[index]
  let load_ma = case_current[index] * 1000
  let load_ms = case_conductance[index] * 1000
  let pm = phase_margin_list[index]
  let bw_mhz = bandwidth_list[index] / 1e6
  let peak = peaking_list[index]
  let offset_mv = offset_list[index] * 1000
  let psr = psr_list[index]
  let noise_nv = noise_list[index] * 1e9
  echo "case band $&band_number rail $&rail_set: load $&load_ma mA $&load_ms mS, margin $&pm deg, bandwidth $&bw_mhz MHz, peaking $&peak dB, copy $&offset_mv mV, psr $&psr dB, noise $&noise_nv nV"
  let index = index + 1
end

* HEADROOM
* vref 0.90 V at VDD 1.14 V for both bands, each 0.88 V load extended along its conductance
alterparam supply = 1.14
alterparam vlock = 0.90
let band_index = 0
while band_index < nbands
  let index = band_index * nrails + nrails - 1
  let load_resistance = 1 / case_conductance[index]
  let load_zero = case_rail[index] - case_current[index] * load_resistance
  alterparam vload = $&load_zero
  alterparam rload = $&load_resistance
  reset
  op
  let vsd = v(vdd) - v(rail)
  let vdsat = abs(@n.xreg.xpass.nsg13_lv_pmos[vdss])
  let const.headroom_list[band_index] = vsd - vdsat
  let const.headroom_offset[band_index] = v(rail) - v(vref)
  setplot const
  let band_index = band_index + 1
end

* WORST CASES
let reg_phase_margin_deg = vecmin(phase_margin_list)
let reg_bandwidth_hz = vecmin(bandwidth_list)
let reg_peaking_db = vecmax(peaking_list)
let reg_copy_error_mv = 1000 * max(vecmax(abs(offset_list)), vecmax(abs(headroom_offset)))
let reg_psr_40mhz_db = vecmax(psr_list)
let reg_noise_nv_rthz = 1e9 * vecmax(noise_list)
let reg_headroom_mv = 1000 * vecmin(headroom_list)
let reg_load_min_ma = 1000 * vecmin(case_current)
let reg_load_max_ma = 1000 * vecmax(case_current)
echo "reg_load_min_ma = $&reg_load_min_ma"
echo "reg_load_max_ma = $&reg_load_max_ma"
echo "reg_phase_margin_deg = $&reg_phase_margin_deg"
echo "reg_bandwidth_hz = $&reg_bandwidth_hz"
echo "reg_peaking_db = $&reg_peaking_db"
echo "reg_copy_error_mv = $&reg_copy_error_mv"
echo "reg_psr_40mhz_db = $&reg_psr_40mhz_db"
echo "reg_noise_nv_rthz = $&reg_noise_nv_rthz"
echo "reg_headroom_mv = $&reg_headroom_mv"

* TARGETS
let misses = 0
if reg_phase_margin_deg < 60
  echo "FAIL: phase margin under 60 deg"
  let misses = misses + 1
end
if reg_bandwidth_hz < 25e6
  echo "FAIL: closed-loop bandwidth under 25 MHz"
  let misses = misses + 1
end
if reg_copy_error_mv > 20
  echo "FAIL: copy error over 20 mV"
  let misses = misses + 1
end
if reg_psr_40mhz_db > -30
  echo "FAIL: supply rejection at 40 MHz above -30 dB"
  let misses = misses + 1
end
if reg_noise_nv_rthz > 5
  echo "FAIL: output noise at 10 MHz over 5 nV/rtHz"
  let misses = misses + 1
end
if reg_headroom_mv <= 0
  echo "FAIL: pass device out of saturation at 0.90 V and 1.14 V"
  let misses = misses + 1
end
if misses > 0
  quit 1
end
.endc
.end
