.subckt bias en vbg ibias_cp ibias_reg vdd vss

* ENABLE
xpinv enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ minimum inverter
xninv enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* THRESHOLD-DIFFERENCE REFERENCE
* c is the source-gate voltage of xpr, a PMOS threshold plus its overdrive. The follower
* xn1 takes an NMOS threshold and overdrive off it, so R1 holds Vsg(xpr) - Vgs(xn1) at na.
* Slow and fast devices move both thresholds the same way, so na follows neither. The
* sizes of xpr, xn1 and xp1 set the two overdrives against the temperature slope of the
* threshold difference, and were chosen over the sign-off corners and crossings together.
xpr vss vss c c sg13_lv_pmos w=2.472u l=4u ng=1             $ about 1.1 uA in moderate inversion, so its Vsg is a PMOS threshold and a small overdrive
xn1 nt c na vss sg13_lv_nmos w=3.52u l=4u ng=1              $ follower at about 3.7 uA, L 4 um like xpr so both thresholds are long-channel ones
xn1t pg c nt vss sg13_lv_nmos w=20u l=0.5u ng=2             $ cascode, holds the drain of xn1 off pg
xr1_1 na na1 vss rppd w=1u l=8.5u b=0                $ R1, 19 loop-filter units
xr1_2 na1 na2 vss rppd w=1u l=8.5u b=0
xr1_3 na2 na3 vss rppd w=1u l=8.5u b=0
xr1_4 na3 na4 vss rppd w=1u l=8.5u b=0
xr1_5 na4 na5 vss rppd w=1u l=8.5u b=0
xr1_6 na5 na6 vss rppd w=1u l=8.5u b=0
xr1_7 na6 na7 vss rppd w=1u l=8.5u b=0
xr1_8 na7 na8 vss rppd w=1u l=8.5u b=0
xr1_9 na8 na9 vss rppd w=1u l=8.5u b=0
xr1_10 na9 na10 vss rppd w=1u l=8.5u b=0
xr1_11 na10 na11 vss rppd w=1u l=8.5u b=0
xr1_12 na11 na12 vss rppd w=1u l=8.5u b=0
xr1_13 na12 na13 vss rppd w=1u l=8.5u b=0
xr1_14 na13 na14 vss rppd w=1u l=8.5u b=0
xr1_15 na14 na15 vss rppd w=1u l=8.5u b=0
xr1_16 na15 na16 vss rppd w=1u l=8.5u b=0
xr1_17 na16 na17 vss rppd w=1u l=8.5u b=0
xr1_18 na17 na18 vss rppd w=1u l=8.5u b=0
xr1_19 na18 vss vss rppd w=1u l=8.5u b=0
xpd pg pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2                $ mirror, L 4 um for supply rejection
xp1 c pg vdd vdd sg13_lv_pmos w=2.336u l=4u ng=8              $ 0.29 of the core current; 0.29 um fingers, whose narrow-channel threshold is part of the balance

* START-UP
* With the core at zero current c sits near 0 V, so st stays high and xnst pushes
* current from the mirror into R1. xnsd is long and narrow, so it pulls st down only
* once c nears its working level and the core carries its own current.
xpsu st enb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1           $ weak pull-up, under 1 uA
xnsd st c vss vss sg13_lv_nmos w=0.5u l=2u ng=1           $ weak, so st stays high until c is near 0.5 V
xnsoff st enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnst pg st na vss sg13_lv_nmos w=0.5u l=1u ng=1             $ the kick; a stronger one lifts vbg further over its level and the core takes longer to settle back

* VBG
* vbg = (Vsg(xpr) - Vgs(xn1)) (W(xpx) / W(xpd)) R_b / R1, so Icp R_b has the same form.
xpx vbg pg vdd vdd sg13_lv_pmos w=16.25u l=4u ng=2               $ sets the middle tap on c1 to 0.833, 0.783 and 0.843 V at tt, ss_hot and ff_cold
xr2_1 vbg vb1 vss rppd w=1u l=8.5u b=0               $ R_b, 33 loop-filter units
xr2_2 vb1 vb2 vss rppd w=1u l=8.5u b=0
xr2_3 vb2 vb3 vss rppd w=1u l=8.5u b=0
xr2_4 vb3 vb4 vss rppd w=1u l=8.5u b=0
xr2_5 vb4 vb5 vss rppd w=1u l=8.5u b=0
xr2_6 vb5 vb6 vss rppd w=1u l=8.5u b=0
xr2_7 vb6 vb7 vss rppd w=1u l=8.5u b=0
xr2_8 vb7 vb8 vss rppd w=1u l=8.5u b=0
xr2_9 vb8 vb9 vss rppd w=1u l=8.5u b=0
xr2_10 vb9 vb10 vss rppd w=1u l=8.5u b=0
xr2_11 vb10 vb11 vss rppd w=1u l=8.5u b=0
xr2_12 vb11 vb12 vss rppd w=1u l=8.5u b=0
xr2_13 vb12 vb13 vss rppd w=1u l=8.5u b=0
xr2_14 vb13 vb14 vss rppd w=1u l=8.5u b=0
xr2_15 vb14 vb15 vss rppd w=1u l=8.5u b=0
xr2_16 vb15 vb16 vss rppd w=1u l=8.5u b=0
xr2_17 vb16 vb17 vss rppd w=1u l=8.5u b=0
xr2_18 vb17 vb18 vss rppd w=1u l=8.5u b=0
xr2_19 vb18 vb19 vss rppd w=1u l=8.5u b=0
xr2_20 vb19 vb20 vss rppd w=1u l=8.5u b=0
xr2_21 vb20 vb21 vss rppd w=1u l=8.5u b=0
xr2_22 vb21 vb22 vss rppd w=1u l=8.5u b=0
xr2_23 vb22 vb23 vss rppd w=1u l=8.5u b=0
xr2_24 vb23 vb24 vss rppd w=1u l=8.5u b=0
xr2_25 vb24 vb25 vss rppd w=1u l=8.5u b=0
xr2_26 vb25 vb26 vss rppd w=1u l=8.5u b=0
xr2_27 vb26 vb27 vss rppd w=1u l=8.5u b=0
xr2_28 vb27 vb28 vss rppd w=1u l=8.5u b=0
xr2_29 vb28 vb29 vss rppd w=1u l=8.5u b=0
xr2_30 vb29 vb30 vss rppd w=1u l=8.5u b=0
xr2_31 vb30 vb31 vss rppd w=1u l=8.5u b=0
xr2_32 vb31 vb32 vss rppd w=1u l=8.5u b=0
xr2_33 vb32 vss vss rppd w=1u l=8.5u b=0

* OUTPUT MIRRORS
xpc ncopy pg vdd vdd sg13_lv_pmos w=15.99u l=4u ng=2          $ 8 uA at tt, so Icp / vbg is what the gain step assumes
xnd ncopy ncopy vss vss sg13_lv_nmos w=4u l=2u ng=2          $ 2 units of 2u/2u
* The cascodes hold both sinks at 0.18 to 0.32 V, so Icp does not follow VDD through the
* pump's input diode. Their gate is c, 0.52 to 0.61 V over the corners.
xncp ncp ncopy vss vss sg13_lv_nmos w=2u l=2u ng=1           $ 1 unit, 4 uA
xncpc ibias_cp c ncp vss sg13_lv_nmos w=4u l=0.5u ng=1
xnreg nreg ncopy vss vss sg13_lv_nmos w=10.15u l=2u ng=5     $ 5 units, 20 uA with its cascode
xnregc ibias_reg c nreg vss sg13_lv_nmos w=10u l=0.5u ng=2

* POWER-DOWN
* c is grounded as well as pg lifted, so neither loop of the core can hold itself on.
xpoff pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcoff c enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnoff na enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xncoff ncopy enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* WIRE LOADS
cw_en en vss 4f           $ 20 um
cw_enb enb vss 4f          $ 20 um
cw_na na vss 4f           $ 20 um
cw_c c vss 4f            $ 20 um
cw_nt nt vss 1f           $ 5 um
cw_pg pg vss 8f           $ 40 um
cw_st st vss 2f           $ 10 um
cw_vbg vbg vss 4f          $ 20 um
cw_ncopy ncopy vss 6f        $ 30 um
cw_ncp ncp vss 1f          $ 5 um
cw_nreg nreg vss 1f         $ 5 um
cw_ibias_cp ibias_cp vss 10f     $ 50 um
cw_ibias_reg ibias_reg vss 10f    $ 50 um
cw_na1 na1 vss 1f          $ 5 um
cw_na2 na2 vss 1f          $ 5 um
cw_na3 na3 vss 1f          $ 5 um
cw_na4 na4 vss 1f          $ 5 um
cw_na5 na5 vss 1f          $ 5 um
cw_na6 na6 vss 1f          $ 5 um
cw_na7 na7 vss 1f          $ 5 um
cw_na8 na8 vss 1f          $ 5 um
cw_na9 na9 vss 1f          $ 5 um
cw_na10 na10 vss 1f         $ 5 um
cw_na11 na11 vss 1f         $ 5 um
cw_na12 na12 vss 1f         $ 5 um
cw_na13 na13 vss 1f         $ 5 um
cw_na14 na14 vss 1f         $ 5 um
cw_na15 na15 vss 1f         $ 5 um
cw_na16 na16 vss 1f         $ 5 um
cw_na17 na17 vss 1f         $ 5 um
cw_na18 na18 vss 1f         $ 5 um
cw_vb1 vb1 vss 1f          $ 5 um
cw_vb2 vb2 vss 1f          $ 5 um
cw_vb3 vb3 vss 1f          $ 5 um
cw_vb4 vb4 vss 1f          $ 5 um
cw_vb5 vb5 vss 1f          $ 5 um
cw_vb6 vb6 vss 1f          $ 5 um
cw_vb7 vb7 vss 1f          $ 5 um
cw_vb8 vb8 vss 1f          $ 5 um
cw_vb9 vb9 vss 1f          $ 5 um
cw_vb10 vb10 vss 1f         $ 5 um
cw_vb11 vb11 vss 1f         $ 5 um
cw_vb12 vb12 vss 1f         $ 5 um
cw_vb13 vb13 vss 1f         $ 5 um
cw_vb14 vb14 vss 1f         $ 5 um
cw_vb15 vb15 vss 1f         $ 5 um
cw_vb16 vb16 vss 1f         $ 5 um
cw_vb17 vb17 vss 1f         $ 5 um
cw_vb18 vb18 vss 1f         $ 5 um
cw_vb19 vb19 vss 1f         $ 5 um
cw_vb20 vb20 vss 1f         $ 5 um
cw_vb21 vb21 vss 1f         $ 5 um
cw_vb22 vb22 vss 1f         $ 5 um
cw_vb23 vb23 vss 1f         $ 5 um
cw_vb24 vb24 vss 1f         $ 5 um
cw_vb25 vb25 vss 1f         $ 5 um
cw_vb26 vb26 vss 1f         $ 5 um
cw_vb27 vb27 vss 1f         $ 5 um
cw_vb28 vb28 vss 1f         $ 5 um
cw_vb29 vb29 vss 1f         $ 5 um
cw_vb30 vb30 vss 1f         $ 5 um
cw_vb31 vb31 vss 1f         $ 5 um
cw_vb32 vb32 vss 1f         $ 5 um
.ends bias
