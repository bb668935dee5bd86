.subckt bias en vbg ibias_cp ibias_reg vdd vss

* ENABLE
xpinv enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ minimum inverter
xninv enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* SUPPLY DIVIDER
* vbg = 0.3 VDD (3 of 10 equal units)
xpdiv dtop enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1         $ 13 uA, drop under 1 mV
xrd1 dtop d1 vss rppd w=1u l=34u b=0                         $ divider units, about 9 kohm
xrd2 d1 d2 vss rppd w=1u l=34u b=0
xrd3 d2 d3 vss rppd w=1u l=34u b=0
xrd4 d3 d4 vss rppd w=1u l=34u b=0
xrd5 d4 d5 vss rppd w=1u l=34u b=0
xrd6 d5 d6 vss rppd w=1u l=34u b=0
xrd7 d6 vbg vss rppd w=1u l=34u b=0
xrd8 vbg d8 vss rppd w=1u l=34u b=0
xrd9 d8 d9 vss rppd w=1u l=34u b=0
xrd10 d9 vss vss rppd w=1u l=34u b=0

* OTA BIAS
xptb ptb ptb vdd vdd sg13_lv_pmos w=2u l=1u ng=1             $ about 8 uA through xrtb
xrtb ptb ntb vss rppd w=1u l=240u b=0                        $ about 62 kohm
xnen ntb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1           $ cuts the OTA bias with en low

* OTA
* PMOS input because vbg and the resistor top sit at 0.36 V.
xptail ots ptb vdd vdd sg13_lv_pmos w=2u l=1u ng=1           $ copy of xptb
xpa oa rtop ots vdd sg13_lv_pmos w=8u l=0.5u ng=2            $ weak inversion, gm/ID 19.5 at 0.45 uA/um, L 0.5 (tables/gmid.csv)
xpb og vbg ots vdd sg13_lv_pmos w=8u l=0.5u ng=2
xnla oa oa vss vss sg13_lv_nmos w=2u l=1u ng=1               $ mirror load
xnlb og oa vss vss sg13_lv_nmos w=2u l=1u ng=1
xccomp vss og vss vss sg13_lv_nmos w=10u l=10u ng=1          $ about 1.2 pF, dominant pole at og
xpoff og en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ holds the current devices off with en low

* V TO I
* R_b is 8 units of the loop-filter resistor unit (w=1u l=8.5u), so Icp R tracks.
xpvi rtop og vdd vdd sg13_lv_pmos w=4u l=2u ng=2             $ 20 uA into R_b, Vsg keeps og low for xpb
xrb1 rtop rb1 vss rppd w=1u l=8.5u b=0                       $ R_b, 8 x 2.25 kohm
xrb2 rb1 rb2 vss rppd w=1u l=8.5u b=0
xrb3 rb2 rb3 vss rppd w=1u l=8.5u b=0
xrb4 rb3 rb4 vss rppd w=1u l=8.5u b=0
xrb5 rb4 rb5 vss rppd w=1u l=8.5u b=0
xrb6 rb5 rb6 vss rppd w=1u l=8.5u b=0
xrb7 rb6 rb7 vss rppd w=1u l=8.5u b=0
xrb8 rb7 vss vss rppd w=1u l=8.5u b=0

* OUTPUT MIRRORS
xpcopy ncopy og vdd vdd sg13_lv_pmos w=4u l=2u ng=2          $ copy of xpvi
xndiode ncopy ncopy vss vss sg13_lv_nmos w=10u l=2u ng=5     $ 5 units of 2u/2u
xnoff ncopy enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnreg ibias_reg ncopy vss vss sg13_lv_nmos w=10u l=2u ng=5   $ 5 units, 20 uA
xncp ibias_cp ncopy vss vss sg13_lv_nmos w=2u l=2u ng=1      $ 1 unit, 4 uA

* WIRE LOADS
cw_en en vss 4f            $ 20 um
cw_enb enb vss 4f          $ 20 um
cw_dtop dtop vss 2f        $ 10 um
cw_d1 d1 vss 2f            $ 10 um
cw_d2 d2 vss 2f            $ 10 um
cw_d3 d3 vss 2f            $ 10 um
cw_d4 d4 vss 2f            $ 10 um
cw_d5 d5 vss 2f            $ 10 um
cw_d6 d6 vss 2f            $ 10 um
cw_vbg vbg vss 4f          $ 20 um
cw_d8 d8 vss 2f            $ 10 um
cw_d9 d9 vss 2f            $ 10 um
cw_ptb ptb vss 4f          $ 20 um
cw_ntb ntb vss 2f          $ 10 um
cw_ots ots vss 4f          $ 20 um
cw_oa oa vss 4f            $ 20 um
cw_og og vss 6f            $ 30 um
cw_rtop rtop vss 4f        $ 20 um
cw_rb1 rb1 vss 2f          $ 10 um
cw_rb2 rb2 vss 2f          $ 10 um
cw_rb3 rb3 vss 2f          $ 10 um
cw_rb4 rb4 vss 2f          $ 10 um
cw_rb5 rb5 vss 2f          $ 10 um
cw_rb6 rb6 vss 2f          $ 10 um
cw_rb7 rb7 vss 2f          $ 10 um
cw_ncopy ncopy vss 6f      $ 30 um
cw_ibias_cp ibias_cp vss 10f   $ 50 um
cw_ibias_reg ibias_reg vss 10f $ 50 um
.ends bias
