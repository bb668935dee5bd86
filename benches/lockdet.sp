lock detector bench
.include ../circuits/refbuf.sp
.include ../circuits/pfd.sp
.include ../circuits/lockdet.sp

* Each divider edge moves by slip a cycle against the reference, late in one copy and early in
* the other, so the up pulses of the first and the dn pulses of the second narrow by slip a
* cycle. A coarse run with a 200 ps slip brackets each threshold and a fine run with a 50 ps
* slip fills the bracket. late_offset and early_offset set the divider edge of the first cycle.
.param period=20n edge=100p start=2n slip=200p late_offset=1.7n early_offset=1.7n

* SUPPLY AND SOURCES
vdd vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vlate late_source 0 pulse(0 {vdd} {start+100p+late_offset} 60p 60p {period/2-60p} {period-slip})
vearly early_source 0 pulse(0 {vdd} {start+100p-early_offset} 60p 60p {period/2-60p} {period+slip})

* LATE DIVIDER COPY
rref_late ref_source ref_in_late 50
cref_late ref_in_late 0 50f        $ route and pad, as in the loop benches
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
cref_early ref_in_early 0 50f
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

* COARSE SWEEP
* Pulses 2 to 7 are judged, from about 1.55 down to 0.55 ns. This run only brackets the
* threshold, so it takes time steps up to 50 ps, which move a pulse width by about 10 ps.
let stop = 2e-9 + 8 * 20e-9 + 1e-9
tran 20p $&stop 0 50p
wrdata lockdet_coarse.txt v(vdd) v(ref_late) v(up_late) v(dn_late) v(wide_late) v(ref_early) v(up_early) v(dn_early) v(wide_early)

* NARROWEST PULSE FLAGGED
* wide is read halfway through the cycle that it holds. With none flagged the fine run goes just
* above the sweep and with all flagged just below it, so the post script still sees which side failed.
meas tran supply find v(vdd) at=1n
let late_flagged = 1
let early_flagged = 1
let cycle = 2
while cycle < 8
  let sample = 2e-9 + (cycle + 1) * 20e-9
  let late_level = -1
  let early_level = -1
  meas tran late_level find v(wide_late) at=$&sample
  meas tran early_level find v(wide_early) at=$&sample
  if late_level < 0 or early_level < 0
    echo "error: wide not read at $&sample s"
    quit 1
  end
  if late_level > 0.5 * supply
    let late_flagged = cycle
  end
  if early_level > 0.5 * supply
    let early_flagged = cycle
  end
  let cycle = cycle + 1
end

* FINE SWEEP
* Pulses 2 to 4 sit 50, 100 and 150 ps below the narrowest pulse flagged. Time steps stay
* within 20 ps here, because a pulse a few ps from the threshold changes sides at 50 ps.
let late_fine = 1.7e-9 - 200e-12 * late_flagged + 50e-12
let early_fine = 1.7e-9 - 200e-12 * early_flagged + 50e-12
echo "fine sweep below coarse pulse $&late_flagged (up) and $&early_flagged (dn)"
alterparam slip = 50e-12
alterparam late_offset = $&late_fine
alterparam early_offset = $&early_fine
reset
let stop = 2e-9 + 5 * 20e-9 + 1e-9
tran 20p $&stop 0 20p
wrdata lockdet_fine.txt v(vdd) v(ref_late) v(up_late) v(dn_late) v(wide_late) v(ref_early) v(up_early) v(dn_early) v(wide_early)
.endc
.end
