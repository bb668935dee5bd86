ripple bench: output phase deviation for 10 mV peak at 40 MHz on the supply
.include ../circuits/bias.sp
.include ../circuits/regulator.sp
.include ../circuits/lpf.sp
.include ../circuits/ring.sp
.include ../circuits/lvlshift.sp
.include ../circuits/div2.sp
.include ../circuits/outbuf.sp

* Netlist, lock point and the quiet and rippled runs, shared with ripple_shares.sp
.include ripple_lock.inc
.end
