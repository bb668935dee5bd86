ripple shares: phase deviation of 10 mV peak at 40 MHz on each supply path alone
.include ../circuits/bias.sp
.include ../circuits/regulator.sp
.include ../circuits/lpf.sp
.include ../circuits/ring.sp
.include ../circuits/lvlshift.sp
.include ../circuits/div2.sp
.include ../circuits/outbuf.sp

.include ripple_lock.inc

.control
* ONE PATH AT A TIME
alterparam ripple_dec = 0
alterparam ripple_ls = 0
alterparam ripple_div = 0
alterparam ripple_out = 0
reset
tran 20p 110n 30n
wrdata ripple_rail.dat v(clk_out) v(nom) v(rail)

alterparam ripple_reg = 0
alterparam ripple_ls = 0.01
reset
tran 20p 110n 30n
wrdata ripple_lvlshift.dat v(clk_out) v(nom) v(rail)

alterparam ripple_ls = 0
alterparam ripple_dec = 0.01
reset
tran 20p 110n 30n
wrdata ripple_decoder.dat v(clk_out) v(nom) v(rail)

alterparam ripple_dec = 0
alterparam ripple_div = 0.01
reset
tran 20p 110n 30n
wrdata ripple_div2.dat v(clk_out) v(nom) v(rail)

alterparam ripple_div = 0
alterparam ripple_out = 0.01
reset
tran 20p 110n 30n
wrdata ripple_outbuf.dat v(clk_out) v(nom) v(rail)
.endc
.end
