bias bench
.include ../circuits/bias.sp
.include ../circuits/presets.sp

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven ensrc 0 pulse(0 {vdd} 10n 80p 80p 10u 20u)
ren ensrc en 50

* BIAS WITH ITS LOADS
* ibias_cp feeds the pump's input diode and ibias_reg the regulator's, each through
* a 0 V source that reads its current.
xbias en vbg ibias_cp ibias_reg vdd 0 bias
vmcp pcp ibias_cp 0
xpcp pcp pcp vdd vdd sg13_lv_pmos w=8u l=1u ng=4
vmreg preg ibias_reg 0
xpreg preg preg vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* PRESETS ON VBG
* Enabled at the middle code, so the ladder taps are up.
vpen pen 0 {vdd}
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
xpresets c1 vbg sel0 sel1 pen vdd 0 presets
cc1 c1 0 180p

.control
set num_threads=1

* START-UP FROM EN
tran 1n 3u
let vbg_final = -1
meas tran vbg_final find v(vbg) at=2.99u
if vbg_final <= 0.3
  echo "ERROR: vbg did not start"
  quit 1
end
let level = vbg_final * 0.99
let crossing = -1
meas tran crossing when v(vbg)=$&level cross=last
if crossing <= 10n
  echo "ERROR: start-up measurement failed"
  quit 1
end
let bias_startup_ns = (crossing - 10n) * 1e9
echo "bias_startup_ns = $&bias_startup_ns"

* SUPPLY RANGE
alter ven dc={vdd}
dc vdd 1.14 1.26 0.06
if length(v(vbg)) <> 3
  echo "ERROR: supply sweep incomplete"
  quit 1
end
let bias_vbg_114_v = v(vbg)[0]
let bias_vbg_120_v = v(vbg)[1]
let bias_vbg_126_v = v(vbg)[2]
let bias_vbg_move_pct = (vecmax(v(vbg)) - vecmin(v(vbg))) / v(vbg)[1] * 100
let icp = i(vmcp)
let bias_icp_move_pct = (vecmax(icp) - vecmin(icp)) / icp[1] * 100
echo "bias_vbg_114_v = $&bias_vbg_114_v"
echo "bias_vbg_120_v = $&bias_vbg_120_v"
echo "bias_vbg_126_v = $&bias_vbg_126_v"
echo "bias_vbg_move_pct = $&bias_vbg_move_pct"
echo "bias_icp_move_pct = $&bias_icp_move_pct"

* AT THE CORNER SUPPLY
op
let bias_icp_ua = i(vmcp) * 1e6
let bias_ireg_ua = i(vmreg) * 1e6
let bias_ratio = bias_ireg_ua / bias_icp_ua
let bias_tap75_v = v(xpresets.t75)
let bias_tap82_v = v(xpresets.t82)
let bias_tap89_v = v(xpresets.t89)
echo "bias_icp_ua = $&bias_icp_ua"
echo "bias_ireg_ua = $&bias_ireg_ua"
echo "bias_ratio = $&bias_ratio"
echo "bias_tap75_v = $&bias_tap75_v"
echo "bias_tap82_v = $&bias_tap82_v"
echo "bias_tap89_v = $&bias_tap89_v"

* HEADROOM OF THE OUTPUT SINKS
* Drain-source voltage of each sink under its cascode, and of the cascode itself.
let bias_cp_sink_vds_v = v(xbias.ncp)
let bias_cp_cascode_vds_v = v(ibias_cp) - v(xbias.ncp)
let bias_reg_sink_vds_v = v(xbias.nreg)
let bias_reg_cascode_vds_v = v(ibias_reg) - v(xbias.nreg)
echo "bias_cp_sink_vds_v = $&bias_cp_sink_vds_v"
echo "bias_cp_cascode_vds_v = $&bias_cp_cascode_vds_v"
echo "bias_reg_sink_vds_v = $&bias_reg_sink_vds_v"
echo "bias_reg_cascode_vds_v = $&bias_reg_cascode_vds_v"

* DISABLED
alter ven dc=0
alter vpen dc=0
op
let bias_off_na = -i(vdd) * 1e9
echo "bias_off_na = $&bias_off_na"
.endc

.option method=trap
.end
