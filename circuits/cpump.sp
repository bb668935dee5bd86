.subckt cpump up upb dn dnb out ic0 ic1 ic2 ic3 ic4 ic5 ic6 ibias hold vdd vss

* BIAS INPUT
* ibias is sunk by the bias block (4 uA at 1.2 V), so 1/16 of it is the 0.25 uA LSB.
xpbias ibias ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=4       $ 16 units of 0.5/1, weak inversion

* CURRENT DAC
xpb0 s0 ibias vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1          $ 1 unit
xpb1 s1 ibias vdd vdd sg13_lv_pmos w=1u l=1u ng=1            $ 2 units
xpb2 s2 ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1            $ 4 units
xpb3 s3 ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=2            $ 8 units
xpb4 s4 ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=4            $ 16 units
xpb5 s5 ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=8           $ 32 units
xpb6 s6 ibias vdd vdd sg13_lv_pmos w=32u l=1u ng=16          $ 64 units
xnk0 iref ic0 s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1        $ bit switches, Vds under 10 mV at 16 uA
xnk1 iref ic1 s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnk2 iref ic2 s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnk3 iref ic3 s3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnk4 iref ic4 s4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnk5 iref ic5 s5 vss sg13_lv_nmos w=2u l=0.13u ng=1
xnk6 iref ic6 s6 vss sg13_lv_nmos w=4u l=0.13u ng=1
xnref iref iref vss vss sg13_lv_nmos w=8u l=2u ng=4          $ Iref diode, 8 to 25 uA, every iref mirror at L 2 um

* UP CURRENT COPY
xncopy pcopy iref vss vss sg13_lv_nmos w=8u l=2u ng=4        $ equal to the dn sink
xpcopy pcopy pcopy vdd vdd sg13_lv_pmos w=20.8u l=2u ng=8    $ 7/8 of xpsrc, since the servo supplies Icp/8 at balance
xpsrc psrc pcopy vdd vdd sg13_lv_pmos w=23.6u l=2u ng=8      $ up source, 0.2 V headroom at out = 0.9 V, sigma(Vt) 0.3 mV
xnsrc nsrc iref vss vss sg13_lv_nmos w=8u l=2u ng=4          $ dn sink, sigma(Vt) 1 mV

* REPLICA AND SERVO
* The replica paths meet at rep with both switches held on. The servo pair feeds current
* into pcopy until rep sits at out, so up and dn match at the output voltage.
xprep prep pcopy vdd vdd sg13_lv_pmos w=23.6u l=2u ng=8      $ copy of xpsrc
xprsw rep vss prep vdd sg13_lv_pmos w=4u l=0.13u ng=2        $ copy of xpsw, held on
xnrsw rep vdd nrep vss sg13_lv_nmos w=1u l=0.13u ng=1        $ copy of xnsw, held on
xnrep nrep iref vss vss sg13_lv_nmos w=8u l=2u ng=4          $ copy of xnsrc
xcrep rep vss cap_cmim w=18u l=18u                           $ 0.5 pF, dominant pole of the servo
xnsv1 sdiode rep stail vss sg13_lv_nmos w=4u l=0.5u ng=1     $ as the follower pair, Vgs under 0.35 V
xnsv2 vdd out stail vss sg13_lv_nmos w=4u l=0.5u ng=1         $ matched to xnsv1
xnstail stail iref vss vss sg13_lv_nmos w=2u l=2u ng=1       $ Icp/4 gives a trim range of +/-14 %
xpsd sdiode sdiode vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4    $ weak inversion, gm/ID 25 at 0.15 uA/um, L 0.5 (tables/gmid.csv)
xpinj pcopy sdiode vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4    $ 1:1 with xpsd

* SWITCH DRIVE
* Each side has its own make-before-break latch, fed from up or dn alone, and both sides
* have the same gates in their paths. The dummy opens one gate after its out switch closes
* and closes one gate before it opens, so the source never floats. upb and dnb are unused,
* because their timing left the two sides unequal overlaps (cpump-overlap-split.md).
xholdinv holdb hold vdd vss cpump_inv
xua ua up holdb vdd vss cpump_nand2
xur ur ua vdd vss cpump_inv
xuon uon ua udum vdd vss cpump_nand2
xudum udum ur uon vdd vss cpump_nand2
xgu gu uon vdd vss cpump_inv
xgud gud udum vdd vss cpump_inv
xda da dn holdb vdd vss cpump_nand2
xdr dr da vdd vss cpump_inv
xgd gd da gdd vdd vss cpump_nand2
xgdd gdd dr gd vdd vss cpump_nand2

* STEERING SWITCHES
* The dn switches run in saturation with their gates at vdd, so they also cascode the dn sink.
xpsw out gu psrc vdd sg13_lv_pmos w=4u l=0.13u ng=2          $ triode, under 20 mV at 25 uA
xpdum dummy gud psrc vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnsw out gd nsrc vss sg13_lv_nmos w=1u l=0.13u ng=1          $ Vgs near 0.55 V at 19 uA
xndum dummy gdd nsrc vss sg13_lv_nmos w=1u l=0.13u ng=1

* DUMMY FOLLOWER
* Two-stage Miller amplifier. The diode load sits on the dummy side and o1 on the out
* side, so the PMOS second stage makes the whole follower non-inverting from out.
xnin1 o1 out tail vss sg13_lv_nmos w=4u l=0.5u ng=1          $ gm/ID 20.6 at 1.08 uA/um, L 0.5 (tables/gmid.csv), drain room at out 0.9 V
xnin2 diode dummy tail vss sg13_lv_nmos w=4u l=0.5u ng=1
xpld1 o1 diode vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4        $ weak inversion, Vsg near 0.38 V, tables/gmid.csv
xpld2 diode diode vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xntail tail iref vss vss sg13_lv_nmos w=4u l=2u ng=2         $ Icp/2
xpout dummy o1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4        $ same density as the loads, so o1 rests at the diode voltage
xnout dummy iref vss vss sg13_lv_nmos w=2u l=2u ng=1         $ Icp/4
xrz o1 zc vss rppd w=0.5u l=45u b=0                          $ above 1/gm of xpout at code 32, so the zero stays in the left half-plane
xcc zc dummy cap_cmim w=18u l=18u                            $ 0.5 pF Miller capacitor
xcdum dummy vss cap_cmim w=14u l=14u                         $ 0.3 pF holds the dummy node during pulses

* WIRE LOADS
cw_s0 s0 vss 1f           $ 5 um
cw_s1 s1 vss 1f           $ 5 um
cw_s2 s2 vss 1f           $ 5 um
cw_s3 s3 vss 1f           $ 5 um
cw_s4 s4 vss 1f           $ 5 um
cw_s5 s5 vss 1f           $ 5 um
cw_s6 s6 vss 1f           $ 5 um
cw_ibias ibias vss 6f     $ 30 um across the DAC
cw_iref iref vss 8f       $ 40 um to the mirrors and tail
cw_pcopy pcopy vss 4f     $ 20 um, source and replica
cw_prep prep vss 1f       $ 5 um
cw_rep rep vss 1f         $ 5 um
cw_nrep nrep vss 1f       $ 5 um
cw_stail stail vss 1f     $ 5 um
cw_sdiode sdiode vss 1f   $ 5 um
cw_psrc psrc vss 2f       $ 10 um
cw_nsrc nsrc vss 2f       $ 10 um
cw_holdb holdb vss 2f     $ 10 um
cw_ua ua vss 1f           $ 5 um
cw_ur ur vss 1f           $ 5 um
cw_uon uon vss 1f         $ 5 um
cw_udum udum vss 1f       $ 5 um
cw_gu gu vss 1f           $ 5 um
cw_gud gud vss 1f         $ 5 um
cw_da da vss 1f           $ 5 um
cw_dr dr vss 1f           $ 5 um
cw_gd gd vss 1f           $ 5 um
cw_gdd gdd vss 1f         $ 5 um
cw_o1 o1 vss 1f         $ 5 um
cw_diode diode vss 1f      $ 5 um
cw_zc zc vss 1f         $ 5 um
cw_tail tail vss 1f       $ 5 um
cw_dummy dummy vss 4f     $ 20 um
cw_out out vss 4f         $ 20 um to the filter
.ends cpump

.subckt cpump_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     $ p/n 3 for equal edges, sg13_lv pmos is weak
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends cpump_inv

.subckt cpump_nand2 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xna y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1      $ series pair at twice the inverter width
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends cpump_nand2
