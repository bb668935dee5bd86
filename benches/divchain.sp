divchain bench: P = 6 to 10 at 500 and 700 MHz, then a rate sweep
.include ../circuits/div23.sp
.include ../circuits/divchain.sp

.param freq=500e6 edge=60p

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclock source 0 pulse(0 {vdd} 0.2n {edge} {edge} {0.5/freq-edge} {1/freq})

* ONE CHAIN PER DIVIDE RATIO
rs6 source in6 50
xdiv6 in6 0 vdd vdd 0 out6 vdd 0 divchain
rs7 source in7 50
xdiv7 in7 vdd vdd vdd 0 out7 vdd 0 divchain
rs8 source in8 50
xdiv8 in8 0 0 0 vdd out8 vdd 0 divchain
rs9 source in9 50
xdiv9 in9 vdd 0 0 vdd out9 vdd 0 divchain
rs10 source in10 50
xdiv10 in10 0 vdd 0 vdd out10 vdd 0 divchain

* PFD INPUT LOAD
cl6 out6 0 5f
cl7 out7 0 5f
cl8 out8 0 5f
cl9 out9 0 5f
cl10 out10 0 5f

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each rate runs for 7.5 output cycles at P = 10. The post script skips the first two output edges,
* which may come from an arbitrary start state, and checks the four periods after them.
foreach rate 500e6 700e6 1000e6 1400e6 1800e6 2200e6 2600e6 3000e6
  alterparam freq = $rate
  reset
  let stop = 75 / $rate + 0.2e-9
  tran 20p $&stop 0 20p
  wrdata divchain_{$rate}.txt v(vdd) v(in6) v(out6) v(out7) v(out8) v(out9) v(out10)
end
.endc
.end
