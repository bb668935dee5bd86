prescaler bench: two count windows with a 400 ns wait, tick running throughout
.include ../circuits/prescaler.sp

.param freq=700e6 period={1/freq} edge=60p ctrl_edge=100p
.param clear1=2n on1={0.2n+10.75*period} off1={on1+13*period} read1={off1+400n}
.param clear2={read1+5n} on2={clear2+8.75*period} off2={on2+6*period} read2={off2+40n}

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclock source 0 pulse(0 {vdd} 0.2n {edge} {edge} {0.5*period-edge} {period})
rs source in 50

* SEQUENCER CONTROLS
* en edges sit a quarter period before a rising input edge, so each window holds exactly 13 and then 6 edges.
* The second count is held for 40 ns, the two reference cycles after which the sequencer reads it.
vclr clr_source 0 pwl(0 0 {clear1} 0 {clear1+ctrl_edge} {vdd} {clear1+4n} {vdd} {clear1+4n+ctrl_edge} 0
+ {clear2} 0 {clear2+ctrl_edge} {vdd} {clear2+4n} {vdd} {clear2+4n+ctrl_edge} 0)
ren_clr clr_source clr 50
ven en_source 0 pwl(0 0 {on1} 0 {on1+ctrl_edge} {vdd} {off1} {vdd} {off1+ctrl_edge} 0
+ {on2} 0 {on2+ctrl_edge} {vdd} {off2} {vdd} {off2+ctrl_edge} 0)
ren en_source en 50

xdut in en clr q0 q1 q2 q3 tick vdd 0 prescaler

* SEQUENCER INPUT LOAD
* q0 to q3 and tick each reach one standard-cell input over about 40 um of wire.
.subckt cell_input a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
cy y vss 1f
ca a vss 8f
.ends cell_input
xload0 q0 vdd 0 cell_input
xload1 q1 vdd 0 cell_input
xload2 q2 vdd 0 cell_input
xload3 q3 vdd 0 cell_input
xloadtick tick vdd 0 cell_input

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 50 steps an input cycle
tran 28p 502n 0 28p
wrdata prescaler.txt v(vdd) v(in) v(en) v(clr) v(q0) v(q1) v(q2) v(q3) v(tick)
.endc
.end
