.subckt presets_ota inp inn out nbias vdd vss
xnt tail nbias vss vss sg13_lv_nmos w=2u l=1u ng=1         $ 10 uA tail, copy of xnbd
xna da inn tail vss sg13_lv_nmos w=4u l=0.5u ng=2
xnb db inp tail vss sg13_lv_nmos w=4u l=0.5u ng=2
xpa da da vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xpb db db vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xpc dc da vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xpd out db vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xnc dc dc vss vss sg13_lv_nmos w=2u l=1u ng=1
xnd out dc vss vss sg13_lv_nmos w=2u l=1u ng=1
cw_tail tail vss 2f        $ 10 um
cw_da da vss 2f            $ 10 um
cw_db db vss 2f            $ 10 um
cw_dc dc vss 2f            $ 10 um
cw_out out vss 4f          $ 20 um
.ends presets_ota

* The ladder amplifier has its NMOS mirror cascoded from inn (vbg), so both mirror
* drains sit at the same voltage while ga follows VDD. Without the cascodes its
* offset moved by 2.4 mV over the supply range and 2 mV over the corners.
.subckt presets_amp inp inn out nbias vdd vss
xnt tail nbias vss vss sg13_lv_nmos w=2u l=1u ng=1         $ 10 uA tail, copy of xnbd
xna da inn tail vss sg13_lv_nmos w=4u l=0.5u ng=2
xnb db inp tail vss sg13_lv_nmos w=4u l=0.5u ng=2
xpa da da vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xpb db db vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xpc dc da vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xpd out db vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xncc dc inn dcs vss sg13_lv_nmos w=2u l=0.5u ng=1
xnc dcs dc vss vss sg13_lv_nmos w=2u l=1u ng=1
xndc out inn ods vss sg13_lv_nmos w=2u l=0.5u ng=1
xnd ods dc vss vss sg13_lv_nmos w=2u l=1u ng=1
cw_tail tail vss 2f        $ 10 um
cw_da da vss 2f            $ 10 um
cw_db db vss 2f            $ 10 um
cw_dc dc vss 2f            $ 10 um
cw_dcs dcs vss 1f          $ 5 um
cw_ods ods vss 1f          $ 5 um
cw_out out vss 4f          $ 20 um
.ends presets_amp

.subckt presets c1 vbg sel0 sel1 en vdd vss

* DECODE
* sel1 sel0 = 00, 01 and 10 pick 0.75, 0.82 and 0.89 V. 11 is taken as 10.
xpi0 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xni0 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpi1 sel0b sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xni1 sel0b sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa0 na0 sel1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb0 d0 sel0 na0 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna0 d0 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb0 d0 sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa1 na1 sel1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb1 d1 sel0b na1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna1 d1 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb1 d1 sel0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpc0 on0b d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpd0 on0b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnc0 on0b d0 nc0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnd0 nc0 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpc1 on1b d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpd1 on1b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnc1 on1b d1 nc1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnd1 nc1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpc2 on2b sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpd2 on2b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnc2 on2b sel1 nc2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnd2 nc2 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* OTA BIAS
xpbe bt enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrb1 bt bt1 vss rppd w=1u l=34u b=0              $ 72 kohm, about 10 uA
xrb2 bt1 bt2 vss rppd w=1u l=34u b=0
xrb3 bt2 bt3 vss rppd w=1u l=34u b=0
xrb4 bt3 bt4 vss rppd w=1u l=34u b=0
xrb5 bt4 bt5 vss rppd w=1u l=34u b=0
xrb6 bt5 bt6 vss rppd w=1u l=34u b=0
xrb7 bt6 bt7 vss rppd w=1u l=34u b=0
xrb8 bt7 nbias vss rppd w=1u l=34u b=0
xnbd nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1
xnboff nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* TAP LADDER
* The ladder has 11 equal segments under t75 and two longer ones above it, so the
* taps stand exactly as 75, 82 and 89. xota1 holds fb, nine segments up, at vbg.
xota1 fb vbg ga nbias vdd vss presets_amp
xpgoff ga en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpass t89 ga vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2           $ 7.6 uA into the ladder
xcc ga t89 cap_cmim w=20u l=20u                              $ Miller capacitor, about 0.6 pF
xrl1 t89 t82 vss rppd w=1u l=35.2u b=0            $ 7/75 of the ladder under t75
xrl2 t82 t75 vss rppd w=1u l=35.2u b=0
xrl3 t75 lf1 vss rppd w=1u l=34u b=0              $ 9 kohm segments
xrl4 lf1 fb vss rppd w=1u l=34u b=0
xrl5 fb lb1 vss rppd w=1u l=34u b=0
xrl6 lb1 lb2 vss rppd w=1u l=34u b=0
xrl7 lb2 lb3 vss rppd w=1u l=34u b=0
xrl8 lb3 lb4 vss rppd w=1u l=34u b=0
xrl9 lb4 lb5 vss rppd w=1u l=34u b=0
xrl10 lb5 lb6 vss rppd w=1u l=34u b=0
xrl11 lb6 lb7 vss rppd w=1u l=34u b=0
xrl12 lb7 lb8 vss rppd w=1u l=34u b=0
xrl13 lb8 vss vss rppd w=1u l=34u b=0

* TAP SWITCHES
* They carry only the gate current of xota2, so minimum PMOS is enough.
xs0 ref on0b t75 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs1 ref on1b t82 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2 ref on2b t89 vdd sg13_lv_pmos w=1u l=0.13u ng=1

* FOLLOWER
* c1 itself is the dominant pole, and only the small output pair touches it.
* Their drain junctions are the off leakage on c1 (doc/failures/presets-leakage.md).
xota2 c1 ref gp nbias vdd vss presets_ota
xtgn gn en gp vss sg13_lv_nmos w=1u l=0.13u ng=1
xtgp gn enb gp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpe sp enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xpo c1 gp sp vdd sg13_lv_pmos w=2u l=0.13u ng=2                 $ sources about 150 uA at ss_hot
xno c1 gn sn vss sg13_lv_nmos w=4u l=0.13u ng=2
xne sn en vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* OFF STATE
* gp goes to vdd and gn to vss with en low, and xpe and xne open. sp is pulled to
* vss and sn to vdd as well, because a floating sp sits within 15 mV of vdd at ff
* and 125 C, and the stack of xpe and xpo then leaks about 12 nA into c1.
xpgpoff gp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xngnoff gn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpsoff sp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnsoff sn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* WIRE LOADS
cw_c1 c1 vss 20f           $ 100 um
cw_vbg vbg vss 4f          $ 20 um
cw_en en vss 4f           $ 20 um
cw_enb enb vss 4f          $ 20 um
cw_sel0 sel0 vss 4f         $ 20 um
cw_sel1 sel1 vss 4f         $ 20 um
cw_sel0b sel0b vss 2f        $ 10 um
cw_na0 na0 vss 1f          $ 5 um
cw_na1 na1 vss 1f          $ 5 um
cw_d0 d0 vss 2f           $ 10 um
cw_d1 d1 vss 2f           $ 10 um
cw_nc0 nc0 vss 1f          $ 5 um
cw_nc1 nc1 vss 1f          $ 5 um
cw_nc2 nc2 vss 1f          $ 5 um
cw_on0b on0b vss 4f         $ 20 um
cw_on1b on1b vss 4f         $ 20 um
cw_on2b on2b vss 4f         $ 20 um
cw_bt bt vss 1f           $ 5 um
cw_bt1 bt1 vss 1f          $ 5 um
cw_bt2 bt2 vss 1f          $ 5 um
cw_bt3 bt3 vss 1f          $ 5 um
cw_bt4 bt4 vss 1f          $ 5 um
cw_bt5 bt5 vss 1f          $ 5 um
cw_bt6 bt6 vss 1f          $ 5 um
cw_bt7 bt7 vss 1f          $ 5 um
cw_nbias nbias vss 8f        $ 40 um
cw_fb fb vss 2f           $ 10 um
cw_ga ga vss 4f           $ 20 um
cw_t89 t89 vss 4f          $ 20 um
cw_t82 t82 vss 4f          $ 20 um
cw_t75 t75 vss 4f          $ 20 um
cw_lf1 lf1 vss 1f          $ 5 um
cw_lb1 lb1 vss 1f          $ 5 um
cw_lb2 lb2 vss 1f          $ 5 um
cw_lb3 lb3 vss 1f          $ 5 um
cw_lb4 lb4 vss 1f          $ 5 um
cw_lb5 lb5 vss 1f          $ 5 um
cw_lb6 lb6 vss 1f          $ 5 um
cw_lb7 lb7 vss 1f          $ 5 um
cw_lb8 lb8 vss 1f          $ 5 um
cw_ref ref vss 4f          $ 20 um
cw_gp gp vss 4f           $ 20 um
cw_gn gn vss 2f           $ 10 um
cw_sp sp vss 2f           $ 10 um
cw_sn sn vss 2f           $ 10 um
.ends presets
