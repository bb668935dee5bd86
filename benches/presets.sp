presets bench: tap settling into the loop filter and c1 leakage with en low
.include ../circuits/presets.sp
.include ../circuits/lpf.sp

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS
* en rises at 10 ns, then the taps step 0.66, 0.70, 0.74 and back to 0.66 VDD
* every 500 ns, each edge 80 ps through 50 ohm.
ven ensrc 0 pulse(0 {vdd} 10n 80p 80p 10u 20u)
vsel0 sel0src 0 pulse(0 {vdd} 510n 80p 80p 500n 20u)
vsel1 sel1src 0 pulse(0 {vdd} 1010n 80p 80p 500n 20u)
ren ensrc en 50
rsel0 sel0src sel0 50
rsel1 sel1src sel1 50

* PRESETS INTO THE FILTER
xpre c1 vbg sel0 sel1 en vdd 0 presets
xlpf vctrl c1 0 lpf
cregin vctrl 0 0.5p
.ic v(c1)=0 v(vctrl)=0

* LEAKAGE COPY
* A second copy held off, with c1 forced, gives the leakage in one op sweep.
vleak c1leak 0 dc 0.9
xoff c1leak vbg 0 0 0 vdd 0 presets

.control
set num_threads=1

* SETTLING
tran 0.1n 2010n
let vsup = v(vdd)
let fin0 = -1
let fin1 = -1
let fin2 = -1
let fin3 = -1
meas tran fin0 find v(c1) at=505n
meas tran fin1 find v(c1) at=1005n
meas tran fin2 find v(c1) at=1505n
meas tran fin3 find v(c1) at=2005n
if fin0 < 0 | fin1 < 0 | fin2 < 0 | fin3 < 0
  echo "ERROR: final values missing"
  quit 1
end
let up0 = fin0 * 0.999
let up1 = fin1 * 0.999
let up2 = fin2 * 0.999
let dn3 = fin3 * 1.001
let presets_at0_s = -1
let presets_at1_s = -1
let presets_at2_s = -1
let presets_at3_s = -1
meas tran presets_at0_s when v(c1)=$&up0 cross=last from=10n to=505n
meas tran presets_at1_s when v(c1)=$&up1 cross=last from=510n to=1005n
meas tran presets_at2_s when v(c1)=$&up2 cross=last from=1010n to=1505n
meas tran presets_at3_s when v(c1)=$&dn3 cross=last from=1510n to=2005n
let presets_move0_s = presets_at0_s - 10e-9
let presets_move1_s = presets_at1_s - 510e-9
let presets_move2_s = presets_at2_s - 1010e-9
let presets_move3_s = presets_at3_s - 1510e-9
if presets_at0_s <= 0 | presets_at1_s <= 0 | presets_at2_s <= 0 | presets_at3_s <= 0
  echo "ERROR: settling measurement failed"
  quit 1
end
if presets_move0_s <= 0 | presets_move1_s <= 0 | presets_move2_s <= 0 | presets_move3_s <= 0
  echo "ERROR: settling measurement failed"
  quit 1
end
let presets_first_ns = presets_move0_s * 1e9
echo "presets_first_ns = $&presets_first_ns"
let worst = presets_move1_s
if presets_move1_s > worst
  let worst = presets_move1_s
end
if presets_move2_s > worst
  let worst = presets_move2_s
end
if presets_move3_s > worst
  let worst = presets_move3_s
end
let presets_settle_ns = worst * 1e9
let presets_tap66_ratio = fin0 / vsup[0]
let presets_tap70_ratio = fin1 / vsup[0]
let presets_tap74_ratio = fin2 / vsup[0]
echo "presets_settle_ns = $&presets_settle_ns"
echo "presets_tap66_ratio = $&presets_tap66_ratio"
echo "presets_tap70_ratio = $&presets_tap70_ratio"
echo "presets_tap74_ratio = $&presets_tap74_ratio"

* LEAKAGE
dc vleak 0.5 0.95 0.05
let leak = abs(i(vleak)) * 1e9
if length(leak) <> 10
  echo "ERROR: leakage sweep incomplete"
  quit 1
end
let presets_leak_na = vecmax(leak)
echo "presets_leak_na = $&presets_leak_na"
.endc

.option method=trap
.end
