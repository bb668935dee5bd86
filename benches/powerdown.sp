power-down bench
.include ../circuits/refbuf.sp
.include ../circuits/pfd.sp
.include ../circuits/lockdet.sp
.include ../circuits/cpump.sp
.include ../circuits/bias.sp
.include ../circuits/lpf.sp
.include ../circuits/presets.sp
.include ../circuits/regulator.sp
.include ../circuits/ring.sp
.include ../circuits/lvlshift.sp
.include ../circuits/div2.sp
.include ../circuits/div23.sp
.include ../circuits/divchain.sp
.include ../circuits/prescaler.sp
.include ../circuits/outbuf.sp

.param divide_p=10 band=5 icode=55
.param tramp=100n            $ supply ramp from 0 V
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

* SUPPLY
* VDD ramps up instead of stepping. A step with every node at 0 V left floating
* dynamic nodes to settle through leakage alone and stopped the run at ff_cold.
vdd vdd_src 0 pwl(0 0 {tramp} {vdd})
rdd vdd_src vdd 0.1
cdd vdd 0 100p              $ local decoupling at the supply pin

* SUPPLY OF EACH BLOCK
* Each 0 V source carries one block's whole vdd current.
vs_refbuf vdd vdd_refbuf 0
vs_pfd vdd vdd_pfd 0
vs_lockdet vdd vdd_lockdet 0
vs_bias vdd vdd_bias 0
vs_cpump vdd vdd_cpump 0
vs_presets vdd vdd_presets 0
vs_regulator vdd vdd_regulator 0
vs_ring vdd vdd_ring 0
vs_lvlshift vdd vdd_lvlshift 0
vs_div2 vdd vdd_div2 0
vs_divchain vdd vdd_divchain 0
vs_prescaler vdd vdd_prescaler 0
vs_outbuf vdd vdd_outbuf 0

* REFERENCE HELD LOW, 50 OHM SOURCE
vref ref_src 0 0
rref ref_src ref_in 50

* CONTROLS IN POWER-DOWN
* Static levels follow the supply ramp through 1 kohm, as a logic output would.
.param rctl=1k
vhigh high_src 0 pwl(0 0 {tramp} {vdd})
vp0 p0_src 0 pwl(0 0 {tramp} {vdd*bit(divide_p, 0)})
vp1 p1_src 0 pwl(0 0 {tramp} {vdd*bit(divide_p, 1)})
vp2 p2_src 0 pwl(0 0 {tramp} {vdd*bit(divide_p, 2)})
vp3 p3_src 0 pwl(0 0 {tramp} {vdd*bit(divide_p, 3)})
vb0 band0_src 0 pwl(0 0 {tramp} {vdd*bit(band, 0)})
vb1 band1_src 0 pwl(0 0 {tramp} {vdd*bit(band, 1)})
vb2 band2_src 0 pwl(0 0 {tramp} {vdd*bit(band, 2)})
vi0 ic0_src 0 pwl(0 0 {tramp} {vdd*bit(icode, 0)})
vi1 ic1_src 0 pwl(0 0 {tramp} {vdd*bit(icode, 1)})
vi2 ic2_src 0 pwl(0 0 {tramp} {vdd*bit(icode, 2)})
vi3 ic3_src 0 pwl(0 0 {tramp} {vdd*bit(icode, 3)})
vi4 ic4_src 0 pwl(0 0 {tramp} {vdd*bit(icode, 4)})
vi5 ic5_src 0 pwl(0 0 {tramp} {vdd*bit(icode, 5)})
vi6 ic6_src 0 pwl(0 0 {tramp} {vdd*bit(icode, 6)})
rp0 p0_src p0 {rctl}
rp1 p1_src p1 {rctl}
rp2 p2_src p2 {rctl}
rp3 p3_src p3 {rctl}
rb0 band0_src band0 {rctl}
rb1 band1_src band1 {rctl}
rb2 band2_src band2 {rctl}
ri0 ic0_src ic0 {rctl}
ri1 ic1_src ic1 {rctl}
ri2 ic2_src ic2 {rctl}
ri3 ic3_src ic3 {rctl}
ri4 ic4_src ic4 {rctl}
ri5 ic5_src ic5 {rctl}
ri6 ic6_src ic6 {rctl}
rhold high_src hold {rctl}
rpsel0 high_src psel0 {rctl}
ren en 0 {rctl}
rpsel1 psel1 0 {rctl}
rpen pen 0 {rctl}
rcnt cnt_en 0 {rctl}
rclr cnt_clr 0 {rctl}
rgate gate 0 {rctl}
rbypass bypass 0 {rctl}

* THE IP
* The blocks are placed as in the pll top level, each on its own supply source.
xrefbuf ref_in refclk vdd_refbuf 0 refbuf
xpfd refclk fb up upb dn dnb vdd_pfd 0 pfd
xlockdet up dn refclk wide vdd_lockdet 0 lockdet
xbias en vbg ibias_cp ibias_reg vdd_bias 0 bias
xcpump up upb dn dnb vctrl ic0 ic1 ic2 ic3 ic4 ic5 ic6 ibias_cp hold vdd_cpump 0 cpump
xlpf vctrl c1 0 lpf
xpresets c1 vbg psel0 psel1 pen vdd_presets 0 presets
xregulator vctrl rail en ibias_reg vdd_regulator 0 regulator
xring rail band0 band1 band2 ring0 ring1 ring2 vdd_ring 0 ring
xlvlshift ring0 ring1 clk clkb rail en vdd_lvlshift 0 lvlshift
xdiv2 clk en half halfb vdd_div2 0 div2
xdivchain half p0 p1 p2 p3 fb vdd_divchain 0 divchain
xprescaler half cnt_en cnt_clr q0 q1 q2 q3 tick vdd_prescaler 0 prescaler
xoutbuf clk refclk gate bypass clk_out vdd_outbuf 0 outbuf
cspine clk_out 0 100f

* WIRE LOADS BETWEEN BLOCKS
cw_refclk refclk 0 16f    $ 80 um to pfd and sequencer
cw_fb fb 0 8f             $ 40 um
cw_up up 0 4f             $ 20 um
cw_upb upb 0 4f           $ 20 um
cw_dn dn 0 4f             $ 20 um
cw_dnb dnb 0 4f           $ 20 um
cw_wide wide 0 16f        $ 80 um
cw_vctrl vctrl 0 20f      $ 100 um
cw_c1 c1 0 20f            $ 100 um
cw_vbg vbg 0 20f          $ 100 um
cw_ibias_cp ibias_cp 0 10f   $ 50 um
cw_ibias_reg ibias_reg 0 10f $ 50 um
cw_rail rail 0 20f        $ 100 um
cw_clk clk 0 10f          $ 50 um
cw_clkb clkb 0 2f         $ 10 um
cw_half half 0 10f        $ 50 um
cw_halfb halfb 0 2f       $ 10 um

.control
set num_threads=1

* SUPPLY CURRENT AT REST
* No operating point converges with every block off, so the run starts from 0 V and
* waits for the supply current to settle. Nodes that only leakage can charge (c1,
* vctrl) stay near 0 V.
tran 0.2n 1500n uic
let supply = -1
let late = -1
meas tran supply avg i(vdd) from=1300n to=1500n
meas tran late avg i(vdd) from=1400n to=1500n
let supply_current_ua = -supply * 1e6
let late_ua = -late * 1e6
if supply_current_ua <= 0
  echo "ERROR: no supply current read"
  quit 1
end
if abs(late_ua - supply_current_ua) > 0.05 * supply_current_ua
  echo "ERROR: supply current still settling"
  quit 1
end
echo "supply_current_ua = $&supply_current_ua"

* SHARE OF EACH BLOCK
let block_sum = 0
foreach block refbuf pfd lockdet bias cpump presets regulator ring lvlshift div2 divchain prescaler outbuf
  let share = -1
  meas tran share avg i(vs_$block) from=1300n to=1500n
  let share_ua = share * 1e6
  let block_sum = block_sum + share_ua
  echo "pd_{$block}_ua = $&share_ua"
end
if abs(block_sum - supply_current_ua) > 0.02 * supply_current_ua
  echo "ERROR: block currents do not add up to the supply current"
  quit 1
end

* IS THE CLOCK CHAIN STILL MOVING
* div2 runs as a ring if its clock sits at mid-supply, so the chain can toggle with
* the ring stopped. en holds clk low and half high.
let clk_top = -1
let clk_bottom = -1
let half_top = -1
let half_bottom = -1
meas tran clk_top max v(clk) from=1300n to=1500n
meas tran clk_bottom min v(clk) from=1300n to=1500n
meas tran half_top max v(half) from=1300n to=1500n
meas tran half_bottom min v(half) from=1300n to=1500n
let pd_clk_swing_v = clk_top - clk_bottom
let pd_half_swing_v = half_top - half_bottom
echo "pd_clk_swing_v = $&pd_clk_swing_v"
echo "pd_half_swing_v = $&pd_half_swing_v"

let vbg_v = v(vbg)[length(v(vbg)) - 1]
let rail_v = v(rail)[length(v(rail)) - 1]
let clk_v = v(clk)[length(v(clk)) - 1]
echo "vbg_v = $&vbg_v"
echo "rail_v = $&rail_v"
echo "clk_v = $&clk_v"
.endc

.option method=trap
.end
