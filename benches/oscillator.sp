oscillator bench: fastest band at the top of the regulated rail, counted at div2
.include ../circuits/regulator.sp
.include ../circuits/ring.sp
.include ../circuits/lvlshift.sp
.include ../circuits/div2.sp
.include ../circuits/outbuf.sp

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en 0 {vdd}
vb0 band0 0 {vdd}
vb1 band1 0 {vdd}
vb2 band2 0 {vdd}

* REGULATOR
* 0.9 V is the top of the control range, where the loop filter's resistor is the source
vctl ctl 0 0.9
rfilt ctl vref 4.5k
iref ibias 0 {20u*vdd/1.2}
xreg vref rail en ibias vdd 0 regulator

* DRAWN BLOCK
xring rail band0 band1 band2 p0 p1 p2 vdd 0 ring
xls p0 p1 clk clkb rail vdd vdd 0 lvlshift
xdiv clk vdd half halfb vdd 0 div2

* LOADS
* outbuf as drawn in the IP, divchain and prescaler as their input capacitance
cclk clk 0 10f    $ 50 um to div2 and outbuf
cclkb clkb 0 2f   $ 10 um of wire
xout clk 0 vdd 0 clk_out vdd 0 outbuf
cspine clk_out 0 100f
chalf half 0 20f  $ divchain and prescaler clock inputs and 50 um of wire
chalfb halfb 0 2f $ 10 um of wire

* The ring starts from its metastable operating point, so a one-shot kick on p0 starts it.
ikick 0 p0 pulse(0 1m 0.1n 50p 50p 300p 1)

.option method=trap

.control
set num_threads=1
tran 20p 150n

* Ten periods of div2 after the regulator has settled, and the twenty input periods they span
let vmid = v(vdd)[0] / 2
let d_start = -1
let d_end = -1
let c_start = -1
let c_end = -1
meas tran d_start when v(half)=$&vmid rise=1 td=120n > /dev/null
meas tran d_end when v(half)=$&vmid rise=11 td=120n > /dev/null
if d_start < 0 | d_end < 0
  echo "ERROR: div2 gives fewer than eleven rising edges after 120 ns"
  quit 1
end
meas tran c_start when v(clk)=$&vmid rise=1 td=$&d_start > /dev/null
meas tran c_end when v(clk)=$&vmid rise=21 td=$&d_start > /dev/null
if c_start < 0 | c_end < 0
  echo "ERROR: the clock gives fewer than 21 rising edges over div2's ten periods"
  quit 1
end
meas tran rail_top_v avg v(rail) from=$&d_start to=$&d_end

* ten div2 periods span exactly twenty clock periods only when div2 divides by two
let div_ratio = (d_end - d_start) / (c_end - c_start)
if abs(div_ratio - 1) > 0.01
  echo "ERROR: div2 does not divide by two: ratio $&div_ratio"
  quit 1
end
let coverage_high_mhz = 20 / (d_end - d_start) / 1e6
echo "coverage_high_mhz = $&coverage_high_mhz"
echo "div_ratio = $&div_ratio"
.endc
.end
