lock detector bench
.include ../circuits/refbuf.sp
.include ../circuits/pfd.sp
.include ../circuits/lockdet.sp

* Each divider edge slips 50 ps a cycle against the reference, late in one copy and early in
* the other, so the up pulses of the first and the dn pulses of the second widen from about
* 0.45 ns by 50 ps a cycle.
.param period=20n slip=50p offset=0.2n edge=100p start=2n

* SUPPLY AND SOURCES
vdd vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vlate late_source 0 pulse(0 {vdd} {start+100p+offset} 60p 60p {period/2-60p} {period+slip})
vearly early_source 0 pulse(0 {vdd} {start+100p-offset} 60p 60p {period/2-60p} {period-slip})

* LATE DIVIDER COPY
rref_late ref_source ref_in_late 50
xrefbuf_late ref_in_late ref_late vdd 0 refbuf
rdiv_late late_source div_late 50
xpfd_late ref_late div_late up_late upb_late dn_late dnb_late vdd 0 pfd
xdut_late up_late dn_late ref_late wide_late vdd 0 lockdet
xpump_up_late pump_up_late up_late vdd vdd 0 pump_input
xpump_dn_late pump_dn_late dn_late vdd vdd 0 pump_input
xflop_late flop_late wide_late vdd 0 flop_input
cseq_late ref_late 0 15f

* EARLY DIVIDER COPY
rref_early ref_source ref_in_early 50
xrefbuf_early ref_in_early ref_early vdd 0 refbuf
rdiv_early early_source div_early 50
xpfd_early ref_early div_early up_early upb_early dn_early dnb_early vdd 0 pfd
xdut_early up_early dn_early ref_early wide_early vdd 0 lockdet
xpump_up_early pump_up_early up_early vdd vdd 0 pump_input
xpump_dn_early pump_dn_early dn_early vdd vdd 0 pump_input
xflop_early flop_early wide_early vdd 0 flop_input
cseq_early ref_early 0 15f

* LOADS
* The pump takes up and dn on one NAND input each, with hold low. The sequencer takes wide
* and ref on standard-cell inputs, about one small inverter each, plus its clock tree.
.subckt pump_input y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xna y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
cy y vss 2f
.ends pump_input

.subckt flop_input y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
cy y vss 1f
.ends flop_input

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let stop = 2e-9 + 41 * 20e-9
tran 20p $&stop 0 20p
wrdata lockdet.txt v(vdd) v(ref_late) v(up_late) v(dn_late) v(wide_late) v(ref_early) v(up_early) v(dn_early) v(wide_early)
.endc
.end
