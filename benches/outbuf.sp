outbuf bench: 1 GHz into the 100 fF spine, gating at arbitrary phases, then the reference in bypass
.include ../circuits/outbuf.sp

.param freq=1e9 period={1/freq} edge=50p ctrl_edge=100p

* SUPPLY AND CLOCKS
vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0.2n {edge} {edge} {0.5*period-edge} {period})
rs_clock clock_source in 50
vref ref_source 0 pulse(0 {vdd} 0.5n 100p 100p 9.9n 20n)
rs_ref ref_source ref 50

* GATE AND BYPASS
* Gate edges land mid-high, on a falling edge, on a rising edge, mid-low and near a rising edge.
vgate gate_source 0 pwl(0 0 4.45n 0 4.55n {vdd} 9.70n {vdd} 9.80n 0 13.15n 0 13.25n {vdd}
+ 18.45n {vdd} 18.55n 0 22.90n 0 23.00n {vdd} 27.15n {vdd} 27.25n 0
+ 35.30n 0 35.40n {vdd} 65.00n {vdd} 65.10n 0)
rs_gate gate_source gate 50
vbypass bypass_source 0 pwl(0 0 31n 0 31.1n {vdd} 80n {vdd} 80.1n 0)
rs_bypass bypass_source bypass 50

xdut in ref gate bypass out vdd 0 outbuf

* SPINE
cspine out 0 100f

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 85n 0 5p
wrdata outbuf.txt v(vdd) v(in) v(ref) v(gate) v(bypass) v(out)
.endc
.end
