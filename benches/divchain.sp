divchain bench
.include ../circuits/div23.sp
.include ../circuits/divchain.sp

.param freq=500e6 edge=60p

* SUPPLY AND CLOCK
* The supply ramps up from 0 V. With the clock stopped, the dynamic nodes are held only by leakage,
* and at ss and -40 C the operating point at full supply does not converge.
vdd vdd 0 pwl(0 0 0.1n {vdd})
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

* PFD LOADS
* Each chain drives a copy of the pfd's div input, one NAND3 and one NAND2 gate with the
* pfd's own sizes. The rest of the pfd is left out to keep the five chains affordable.
.subckt pfd_div_input div vdd vss
xp3 y3 div vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn3 y3 div mid3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xs3 mid3 vdd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp2 y2 div vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn2 y2 div mid2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xs2 mid2 vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
cy y3 vss 2f
cz y2 vss 2f
.ends pfd_div_input
xpfd6 out6 vdd 0 pfd_div_input
xpfd7 out7 vdd 0 pfd_div_input
xpfd8 out8 vdd 0 pfd_div_input
xpfd9 out9 vdd 0 pfd_div_input
xpfd10 out10 vdd 0 pfd_div_input

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each rate runs for 68 input cycles, time-stepped at 50 steps a cycle. The chains start from
* whatever state the supply ramp leaves them in, and at the corner crossings they reached their
* ratio within 13 input cycles. The post script ignores the first 16 cycles and checks the four
* periods after them, which at P = 10 end by cycle 66.
foreach rate 500e6 700e6
  alterparam freq = $rate
  reset
  let stop = 68 / $rate + 0.2e-9
  let step = 0.02 / $rate
  tran $&step $&stop 0 $&step
  wrdata divchain_{$rate}.txt v(vdd) v(in6) v(out6) v(out7) v(out8) v(out9) v(out10)
end
.endc
.end
