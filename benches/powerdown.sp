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
.include ../circuits/pll.sp

.param divide_p=10 band=5 icode=55
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

vdd vdd 0 {vdd}

* REFERENCE HELD LOW, 50 OHM SOURCE
vref ref_src 0 0
rref ref_src ref_in 50

* CONTROLS IN POWER-DOWN
vp0 p0 0 {vdd*bit(divide_p, 0)}
vp1 p1 0 {vdd*bit(divide_p, 1)}
vp2 p2 0 {vdd*bit(divide_p, 2)}
vp3 p3 0 {vdd*bit(divide_p, 3)}
vb0 band0 0 {vdd*bit(band, 0)}
vb1 band1 0 {vdd*bit(band, 1)}
vb2 band2 0 {vdd*bit(band, 2)}
vi0 ic0 0 {vdd*bit(icode, 0)}
vi1 ic1 0 {vdd*bit(icode, 1)}
vi2 ic2 0 {vdd*bit(icode, 2)}
vi3 ic3 0 {vdd*bit(icode, 3)}
vi4 ic4 0 {vdd*bit(icode, 4)}
vi5 ic5 0 {vdd*bit(icode, 5)}
vi6 ic6 0 {vdd*bit(icode, 6)}
vhold hold 0 {vdd}
ven en 0 0
vpsel0 psel0 0 {vdd}
vpsel1 psel1 0 0
vpen pen 0 0
vcnt cnt_en 0 0
vclr cnt_clr 0 0
vgate gate 0 0
vbypass bypass 0 0

xpll ref_in clk_out refclk p0 p1 p2 p3 band0 band1 band2
+ ic0 ic1 ic2 ic3 ic4 ic5 ic6 hold en psel0 psel1 pen
+ cnt_en cnt_clr q0 q1 q2 q3 tick gate bypass wide vdd 0 pll
cspine clk_out 0 100f

.control
set num_threads=1

* SUPPLY CURRENT AT REST
* With every block off no operating point converges (refbuf and the ring nodes have
* no defined level), so the deck starts from zero and waits for the supply current
* to settle. Nodes that only leakage can charge (c1, vctrl) stay near 0 V.
tran 0.2n 1500n uic
let supply_current_ua = -1
let late_ua = -1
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
let vbg_v = v(xpll.vbg)[length(v(xpll.vbg)) - 1]
let rail_v = v(xpll.rail)[length(v(xpll.rail)) - 1]
echo "vbg_v = $&vbg_v"
echo "rail_v = $&rail_v"
.endc

.option method=trap
.end
