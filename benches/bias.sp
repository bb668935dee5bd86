bias bench: k VDD / R_b over supply and output voltage
.include ../circuits/bias.sp

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven ensrc 0 {vdd}
ren ensrc en 50

* OUTPUTS
* Both outputs are held by sources so that the swept voltage sets their drains.
* In the chip they feed the diode-connected PMOS inputs of cpump and regulator.
vreg oreg 0 dc 0.6
vcp ocp 0 dc 0.6
xbias en vbg ocp oreg vdd 0 bias

* R_B REPLICA
* Eight loop-filter units, as inside the block, to read R_b at the corner.
vrb rb0 0 dc 0.36
xrb1 rb0 rb1 0 rppd w=1u l=8.5u b=0
xrb2 rb1 rb2 0 rppd w=1u l=8.5u b=0
xrb3 rb2 rb3 0 rppd w=1u l=8.5u b=0
xrb4 rb3 rb4 0 rppd w=1u l=8.5u b=0
xrb5 rb4 rb5 0 rppd w=1u l=8.5u b=0
xrb6 rb5 rb6 0 rppd w=1u l=8.5u b=0
xrb7 rb6 rb7 0 rppd w=1u l=8.5u b=0
xrb8 rb7 0 0 rppd w=1u l=8.5u b=0

.control
set num_threads=1

* NOMINAL
op
let vsup = v(vdd)
let rb = 0.36 / (-i(vrb))
let bias_ireg_ua = -i(vreg) * 1e6
let bias_icp_ua = -i(vcp) * 1e6
let bias_k_reg = -i(vreg) * rb / vsup
let bias_k_cp = -i(vcp) * rb / vsup
let ratio = bias_ireg_ua / bias_icp_ua
echo "bias_ireg_ua = $&bias_ireg_ua"
echo "bias_icp_ua = $&bias_icp_ua"
echo "bias_k_reg = $&bias_k_reg"
echo "bias_k_cp = $&bias_k_cp"
echo "bias_ratio = $&ratio"
let vtop = vsup - 0.2
let ireg0 = i(vreg)
let icp0 = i(vcp)
set vtop_value = "$&vtop"
set ireg0_value = "$&ireg0"
set icp0_value = "$&icp0"
set rb_value = "$&rb"

* SUPPLY RANGE
dc vdd 1.14 1.26 0.01
let kreg = -i(vreg) * $rb_value / v(vdd)
if length(kreg) <> 13
  echo "ERROR: supply sweep incomplete"
  quit 1
end
let bias_k_spread_pct = (vecmax(kreg) - vecmin(kreg)) / mean(kreg) * 100
echo "bias_k_spread_pct = $&bias_k_spread_pct"

* OUTPUT COMPLIANCE
dc vreg 0.5 $vtop_value 0.01
let dreg = abs(i(vreg) / $ireg0_value - 1) * 100
let bias_reg_compliance_pct = vecmax(dreg)
echo "bias_reg_compliance_pct = $&bias_reg_compliance_pct"
dc vcp 0.5 $vtop_value 0.01
let dcp = abs(i(vcp) / $icp0_value - 1) * 100
let bias_cp_compliance_pct = vecmax(dcp)
echo "bias_cp_compliance_pct = $&bias_cp_compliance_pct"

* DISABLED
alter ven dc=0
op
let bias_off_na = (abs(i(vreg)) + abs(i(vcp))) * 1e9
echo "bias_off_na = $&bias_off_na"
.endc

.option method=trap
.end
