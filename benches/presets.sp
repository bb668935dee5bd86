presets bench
.include ../circuits/bias.sp
.include ../circuits/presets.sp
.include ../circuits/lpf.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en vbg ibias_cp ibias_reg vdd 0 bias
xpcp ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=8u l=1u ng=4    $ pump input diode
xpreg ibias_reg ibias_reg vdd vdd sg13_lv_pmos w=4u l=1u ng=2  $ regulator input diode

* CONTROLS
* pen rises at 10 ns with code 00. The code then steps 01, 10 and back to 00 every
* 500 ns, each edge 80 ps through 50 ohm.
vpen pensrc 0 pulse(0 {vdd} 10n 80p 80p 10u 20u)
vsel0 sel0src 0 pulse(0 {vdd} 1010n 80p 80p 500n 20u)
vsel1 sel1src 0 pulse(0 {vdd} 1510n 80p 80p 500n 20u)
rpen pensrc pen 50
rsel0 sel0src sel0 50
rsel1 sel1src sel1 50

* PRESETS INTO THE FILTER
xpre c1 vbg sel0 sel1 pen vdd 0 presets
xlpf vctrl c1 0 lpf
cregin vctrl 0 0.5p    $ regulator input
.ic v(c1)=0 v(vctrl)=0

* OFF COPY
* A second copy held off, with c1 forced, gives the leakage in one sweep.
vleak c1leak 0 dc 0.9
xoff c1leak vbg 0 0 0 vdd 0 presets

.control
set num_threads=1

* TAPS AND SETTLING
tran 0.1n 2510n
let fin0 = -1
let fin1 = -1
let fin2 = -1
let fin3 = -1
meas tran fin0 find v(c1) at=1005n
meas tran fin1 find v(c1) at=1505n
meas tran fin2 find v(c1) at=2005n
meas tran fin3 find v(c1) at=2505n
if fin0 <= 0 | fin1 <= 0 | fin2 <= 0 | fin3 <= 0
  echo "ERROR: final values missing"
  quit 1
end
let presets_tap75_v = fin0
let presets_tap82_v = fin1
let presets_tap89_v = fin2
let error75 = abs(fin0 / 0.75 - 1) * 100
let error82 = abs(fin1 / 0.82 - 1) * 100
let error89 = abs(fin2 / 0.89 - 1) * 100
let presets_tap_error_pct = error75
if error82 > presets_tap_error_pct
  let presets_tap_error_pct = error82
end
if error89 > presets_tap_error_pct
  let presets_tap_error_pct = error89
end
echo "presets_tap75_v = $&presets_tap75_v"
echo "presets_tap82_v = $&presets_tap82_v"
echo "presets_tap89_v = $&presets_tap89_v"
echo "presets_tap_error_pct = $&presets_tap_error_pct"

let up0 = fin0 * 0.999
let up1 = fin1 * 0.999
let up2 = fin2 * 0.999
let down3 = fin3 * 1.001
let at0 = -1
let at1 = -1
let at2 = -1
let at3 = -1
meas tran at0 when v(c1)=$&up0 cross=last from=10n to=1005n
meas tran at1 when v(c1)=$&up1 cross=last from=1010n to=1505n
meas tran at2 when v(c1)=$&up2 cross=last from=1510n to=2005n
meas tran at3 when v(c1)=$&down3 cross=last from=2010n to=2505n
if at0 <= 10n | at1 <= 1010n | at2 <= 1510n | at3 <= 2010n
  echo "ERROR: settling measurement failed"
  quit 1
end
let presets_first_ns = (at0 - 10n) * 1e9
let move1 = at1 - 1010n
let move2 = at2 - 1510n
let move3 = at3 - 2010n
let worst = move1
if move2 > worst
  let worst = move2
end
if move3 > worst
  let worst = move3
end
let presets_settle_ns = worst * 1e9
echo "presets_first_ns = $&presets_first_ns"
echo "presets_settle_ns = $&presets_settle_ns"

* SUPPLY CURRENT WHILE ON
let presets_on_ua = -1
meas tran supply avg i(vdd) from=900n to=1000n
meas tran supply_off avg i(vdd) from=2n to=9n
let presets_on_ua = (supply_off - supply) * 1e6
echo "presets_on_ua = $&presets_on_ua"

* OFF LEAKAGE ON C1
dc vleak 0.65 0.90 0.05
let leak = abs(i(vleak)) * 1e9
if length(leak) <> 6
  echo "ERROR: leakage sweep incomplete"
  quit 1
end
let presets_leak_na = vecmax(leak)
echo "presets_leak_na = $&presets_leak_na"
.endc

.option method=trap
.end
