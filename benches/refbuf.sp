refbuf bench
.include ../circuits/refbuf.sp
vdd vdd 0 {vdd}
vin src 0 pulse(0 {vdd} 1n 0.5n 0.5n 9.5n 20n)
rs src in 50
xdut in out vdd 0 refbuf
cl out 0 10f
.control
set num_threads=1
tran 5p 60n
meas tran tdel trig v(in) val=0.6 rise=2 targ v(out) val=0.6 rise=2
echo "scratch_delay_ps = $&tdel"
.endc
.end
