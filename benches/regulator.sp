regulator bench: loop response, supply rejection, noise and offset with the ring load
.include ../circuits/bias.sp
.include ../circuits/regulator.sp

* SUPPLY AND ENABLE
vdd vdd 0 dc {vdd} ac 0
ven ensrc 0 {vdd}
ren ensrc en 50

* REFERENCE
* vref comes through 50 ohm; its noise is taken out of the noise figure below.
vsrc src 0 dc 0.78 ac 1
rsrc src vref 50

* BIAS AND REGULATOR
xbias en vbg ibias_cp ibias_reg vdd 0 bias
xpcp ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xreg vref rail en ibias_reg vdd 0 regulator

* RING LOAD
* A running ring has no small-signal operating point, so AC sees a straight-line
* fit of its rail current at ff_cold, the heaviest corner (1.5 mA at 0.65 V and
* 5.2 mA at 0.90 V). Its slope, 15 mS, is the ring's own incremental load.
vring ringfit 0 0.55
rring rail ringfit 67
cring rail 0 2p

.control
set num_threads=1

* OFFSET
dc vsrc 0.65 0.90 0.005
let offset = v(rail) - v(vref)
* sweep points 0, 26 and 50 are 0.65, 0.78 and 0.90 V
if length(offset) <> 51
  echo "ERROR: offset sweep incomplete"
  quit 1
end
let reg_offset_mv = offset[26] * 1000
let reg_offset_065_mv = offset[0] * 1000
let reg_offset_090_mv = offset[50] * 1000
echo "reg_offset_mv = $&reg_offset_mv"
echo "reg_offset_065_mv = $&reg_offset_065_mv"
echo "reg_offset_090_mv = $&reg_offset_090_mv"

* LOOP AND BANDWIDTH
* The loop gain is taken from the closed-loop response, T = H / (1 - H). vref and
* the rail drive the two gates of one differential pair, so H = T / (1 + T) holds
* to within the pair's common-mode rejection.
ac dec 50 1e5 2e9
let h = v(rail) / v(vref)
let loop = h / (1 - h)
let loop_mag = abs(loop)
let loop_phase = 180 + 180 / pi * cph(loop)
let h_db = db(h)
let reg_unity_hz = -1
let reg_bandwidth_hz = -1
meas ac reg_unity_hz when loop_mag=1 fall=1
meas ac reg_bandwidth_hz when h_db=-3 fall=1
if reg_unity_hz = -1 | reg_bandwidth_hz = -1
  echo "ERROR: loop measurement failed"
  quit 1
end
let reg_phase_margin_deg = -999
meas ac reg_phase_margin_deg find loop_phase at=$&reg_unity_hz
if reg_phase_margin_deg = -999
  echo "ERROR: phase margin measurement failed"
  quit 1
end
let reg_bandwidth_mhz = reg_bandwidth_hz / 1e6
echo "reg_bandwidth_mhz = $&reg_bandwidth_mhz"

* SUPPLY REJECTION
alter vsrc ac=0
alter vdd ac=1
ac lin 1 40e6 40e6
let reg_psr_40mhz_db = db(v(rail))
echo "reg_psr_40mhz_db = $&reg_psr_40mhz_db"

* NOISE
alter vdd ac=0
noise v(rail) vsrc lin 1 10e6 10e6 1
setplot $curplot
let noise_total = onoise_spectrum
let noise_source = onoise_rsrc
let reg_noise_nv_rthz = sqrt(noise_total^2 - noise_source^2) * 1e9
if length(reg_noise_nv_rthz) < 1
  echo "ERROR: noise measurement failed"
  quit 1
end

echo "reg_noise_nv_rthz = $&reg_noise_nv_rthz"
.endc

.option method=trap
.end
