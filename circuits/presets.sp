.subckt presets c1 vbg sel0 sel1 en vdd vss

* DECODE
* sel1 sel0 = 00, 01 and 10 pick 0.66, 0.70 and 0.74 VDD. 11 is taken as 10.
xpi0 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ minimum gates throughout
xni0 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpi1 sel0b sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xni1 sel0b sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa0 na0 sel1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1         $ d0 = nor(sel1, sel0)
xpb0 d0 sel0 na0 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna0 d0 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb0 d0 sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa1 na1 sel1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1         $ d1 = nor(sel1, sel0b)
xpb1 d1 sel0b na1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna1 d1 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb1 d1 sel0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpc0 on0b d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ onNb = nand(dN, en)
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

* DIVIDER
* 50 equal units: 13 above t74, 2 to t70, 2 to t66 and 33 below. The bottom is
* tied to vss so that the taps sit at 0 V with en low and the off switches see
* a positive Vgs of vdd - c1, which keeps c1 leakage down at 125 C.
xpdiv dtop enb vdd vdd sg13_lv_pmos w=400u l=0.13u ng=40     $ 1.7 mA, about 0.5% ratio error
xru1 dtop u1 vss rppd w=20u l=0.8u b=0   $ 14 ohm unit
xru2 u1 u2 vss rppd w=20u l=0.8u b=0
xru3 u2 u3 vss rppd w=20u l=0.8u b=0
xru4 u3 u4 vss rppd w=20u l=0.8u b=0
xru5 u4 u5 vss rppd w=20u l=0.8u b=0
xru6 u5 u6 vss rppd w=20u l=0.8u b=0
xru7 u6 u7 vss rppd w=20u l=0.8u b=0
xru8 u7 u8 vss rppd w=20u l=0.8u b=0
xru9 u8 u9 vss rppd w=20u l=0.8u b=0
xru10 u9 u10 vss rppd w=20u l=0.8u b=0
xru11 u10 u11 vss rppd w=20u l=0.8u b=0
xru12 u11 u12 vss rppd w=20u l=0.8u b=0
xru13 u12 t74 vss rppd w=20u l=0.8u b=0
xru14 t74 u14 vss rppd w=20u l=0.8u b=0
xru15 u14 t70 vss rppd w=20u l=0.8u b=0
xru16 t70 u16 vss rppd w=20u l=0.8u b=0
xru17 u16 t66 vss rppd w=20u l=0.8u b=0
xru18 t66 u18 vss rppd w=20u l=0.8u b=0
xru19 u18 u19 vss rppd w=20u l=0.8u b=0
xru20 u19 u20 vss rppd w=20u l=0.8u b=0
xru21 u20 u21 vss rppd w=20u l=0.8u b=0
xru22 u21 u22 vss rppd w=20u l=0.8u b=0
xru23 u22 u23 vss rppd w=20u l=0.8u b=0
xru24 u23 u24 vss rppd w=20u l=0.8u b=0
xru25 u24 u25 vss rppd w=20u l=0.8u b=0
xru26 u25 u26 vss rppd w=20u l=0.8u b=0
xru27 u26 u27 vss rppd w=20u l=0.8u b=0
xru28 u27 u28 vss rppd w=20u l=0.8u b=0
xru29 u28 u29 vss rppd w=20u l=0.8u b=0
xru30 u29 u30 vss rppd w=20u l=0.8u b=0
xru31 u30 u31 vss rppd w=20u l=0.8u b=0
xru32 u31 u32 vss rppd w=20u l=0.8u b=0
xru33 u32 u33 vss rppd w=20u l=0.8u b=0
xru34 u33 u34 vss rppd w=20u l=0.8u b=0
xru35 u34 u35 vss rppd w=20u l=0.8u b=0
xru36 u35 u36 vss rppd w=20u l=0.8u b=0
xru37 u36 u37 vss rppd w=20u l=0.8u b=0
xru38 u37 u38 vss rppd w=20u l=0.8u b=0
xru39 u38 u39 vss rppd w=20u l=0.8u b=0
xru40 u39 u40 vss rppd w=20u l=0.8u b=0
xru41 u40 u41 vss rppd w=20u l=0.8u b=0
xru42 u41 u42 vss rppd w=20u l=0.8u b=0
xru43 u42 u43 vss rppd w=20u l=0.8u b=0
xru44 u43 u44 vss rppd w=20u l=0.8u b=0
xru45 u44 u45 vss rppd w=20u l=0.8u b=0
xru46 u45 u46 vss rppd w=20u l=0.8u b=0
xru47 u46 u47 vss rppd w=20u l=0.8u b=0
xru48 u47 u48 vss rppd w=20u l=0.8u b=0
xru49 u48 u49 vss rppd w=20u l=0.8u b=0
xru50 u49 vss vss rppd w=20u l=0.8u b=0

* TAP SWITCHES
* PMOS only. An NMOS half would be at Vgs = 0 against a grounded tap with en low.
xps0 c1 on0b t66 vdd sg13_lv_pmos w=60u l=0.13u ng=6         $ Ron near 60 ohm at Vsg 0.75 V
xps1 c1 on1b t70 vdd sg13_lv_pmos w=60u l=0.13u ng=6
xps2 c1 on2b t74 vdd sg13_lv_pmos w=60u l=0.13u ng=6

* WIRE LOADS
cw_c1 c1 vss 20f           $ 100 um to the filter
cw_en en vss 4f            $ 20 um
cw_enb enb vss 2f          $ 10 um
cw_sel0 sel0 vss 4f        $ 20 um
cw_sel1 sel1 vss 4f        $ 20 um
cw_sel0b sel0b vss 2f      $ 10 um
cw_na0 na0 vss 1f          $ 5 um
cw_na1 na1 vss 1f          $ 5 um
cw_d0 d0 vss 2f            $ 10 um
cw_d1 d1 vss 2f            $ 10 um
cw_nc0 nc0 vss 1f          $ 5 um
cw_nc1 nc1 vss 1f          $ 5 um
cw_nc2 nc2 vss 1f          $ 5 um
cw_on0b on0b vss 4f        $ 20 um
cw_on1b on1b vss 4f        $ 20 um
cw_on2b on2b vss 4f        $ 20 um
cw_dtop dtop vss 4f        $ 20 um
cw_t74 t74 vss 4f          $ 20 um
cw_t70 t70 vss 4f          $ 20 um
cw_t66 t66 vss 4f          $ 20 um
cw_u1 u1 vss 1f          $ 5 um
cw_u2 u2 vss 1f          $ 5 um
cw_u3 u3 vss 1f          $ 5 um
cw_u4 u4 vss 1f          $ 5 um
cw_u5 u5 vss 1f          $ 5 um
cw_u6 u6 vss 1f          $ 5 um
cw_u7 u7 vss 1f          $ 5 um
cw_u8 u8 vss 1f          $ 5 um
cw_u9 u9 vss 1f          $ 5 um
cw_u10 u10 vss 1f          $ 5 um
cw_u11 u11 vss 1f          $ 5 um
cw_u12 u12 vss 1f          $ 5 um
cw_u14 u14 vss 1f          $ 5 um
cw_u16 u16 vss 1f          $ 5 um
cw_u18 u18 vss 1f          $ 5 um
cw_u19 u19 vss 1f          $ 5 um
cw_u20 u20 vss 1f          $ 5 um
cw_u21 u21 vss 1f          $ 5 um
cw_u22 u22 vss 1f          $ 5 um
cw_u23 u23 vss 1f          $ 5 um
cw_u24 u24 vss 1f          $ 5 um
cw_u25 u25 vss 1f          $ 5 um
cw_u26 u26 vss 1f          $ 5 um
cw_u27 u27 vss 1f          $ 5 um
cw_u28 u28 vss 1f          $ 5 um
cw_u29 u29 vss 1f          $ 5 um
cw_u30 u30 vss 1f          $ 5 um
cw_u31 u31 vss 1f          $ 5 um
cw_u32 u32 vss 1f          $ 5 um
cw_u33 u33 vss 1f          $ 5 um
cw_u34 u34 vss 1f          $ 5 um
cw_u35 u35 vss 1f          $ 5 um
cw_u36 u36 vss 1f          $ 5 um
cw_u37 u37 vss 1f          $ 5 um
cw_u38 u38 vss 1f          $ 5 um
cw_u39 u39 vss 1f          $ 5 um
cw_u40 u40 vss 1f          $ 5 um
cw_u41 u41 vss 1f          $ 5 um
cw_u42 u42 vss 1f          $ 5 um
cw_u43 u43 vss 1f          $ 5 um
cw_u44 u44 vss 1f          $ 5 um
cw_u45 u45 vss 1f          $ 5 um
cw_u46 u46 vss 1f          $ 5 um
cw_u47 u47 vss 1f          $ 5 um
cw_u48 u48 vss 1f          $ 5 um
cw_u49 u49 vss 1f          $ 5 um
.ends presets
