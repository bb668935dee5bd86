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
xnref iref iref vss vss sg13_lv_nmos w=4u l=1u ng=2          $ Iref diode, 8 to 25 uA

* UP CURRENT COPY
* xncopy sits at the same drain voltage as the dn sink (one Vgs below vdd),
* so the up current follows the dn current and not the reference diode.
xncopy pcopy iref vss vss sg13_lv_nmos w=4u l=1u ng=2        $ equal to the dn sink
xpcopy pcopy pcopy vdd vdd sg13_lv_pmos w=12u l=1u ng=4      $ Vsg near 0.55 V at 19 uA
xpsrc psrc pcopy vdd vdd sg13_lv_pmos w=11.8u l=1u ng=4      $ up source, 0.2 V headroom at out = 0.9 V
xnsrc nsrc iref vss vss sg13_lv_nmos w=4u l=1u ng=2          $ dn sink

* SWITCH DRIVE
xholdinv holdb hold vdd vss cpump_inv
xgu gu up holdb vdd vss cpump_nand2
xgud gud upb hold vdd vss cpump_nor2
xgdn gdn dn holdb vdd vss cpump_nand2
xgd gd gdn vdd vss cpump_inv
xgddn gddn dnb hold vdd vss cpump_nor2
xgdd gdd gddn vdd vss cpump_inv

* STEERING SWITCHES
* The dn switches run in saturation with their gates at vdd, so they also cascode the dn sink.
xpsw out gu psrc vdd sg13_lv_pmos w=4u l=0.13u ng=2          $ triode, under 20 mV at 25 uA
xpdum dummy gud psrc vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnsw out gd nsrc vss sg13_lv_nmos w=1u l=0.13u ng=1          $ Vgs near 0.55 V at 19 uA, matches xpcopy
xndum dummy gdd nsrc vss sg13_lv_nmos w=1u l=0.13u ng=1

* DUMMY FOLLOWER
xnin1 fold out tail vss sg13_lv_nmos w=4u l=0.5u ng=2        $ input range down to 0.65 V
xnin2 dummy dummy tail vss sg13_lv_nmos w=4u l=0.5u ng=2
xpld1 fold fold vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xpld2 dummy fold vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xntail tail iref vss vss sg13_lv_nmos w=4u l=1u ng=2         $ tail equal to Icp, absorbs the steered current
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
cw_pcopy pcopy vss 3f     $ 15 um
cw_psrc psrc vss 2f       $ 10 um
cw_nsrc nsrc vss 2f       $ 10 um
cw_holdb holdb vss 2f     $ 10 um
cw_gu gu vss 1f           $ 5 um
cw_gud gud vss 1f         $ 5 um
cw_gdn gdn vss 1f         $ 5 um
cw_gd gd vss 1f           $ 5 um
cw_gddn gddn vss 1f       $ 5 um
cw_gdd gdd vss 1f         $ 5 um
cw_fold fold vss 1f       $ 5 um
cw_tail tail vss 1f       $ 5 um
cw_dummy dummy vss 4f     $ 20 um
cw_out out vss 4f         $ 20 um to the filter
.ends cpump

.subckt cpump_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ minimum gate, p/n 2
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends cpump_inv

.subckt cpump_nand2 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1      $ series pair at twice the inverter width
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends cpump_nand2

.subckt cpump_nor2 y a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    $ series pair at twice the inverter width
xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends cpump_nor2
