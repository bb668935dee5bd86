.subckt lpf vctrl c1 vss

* R
* Two units of the bias block's R_b unit, so Icp R tracks.
xr1 vctrl rmid vss rppd w=1u l=8.5u b=0                       $ 2.25 kohm unit
xr2 rmid c1 vss rppd w=1u l=8.5u b=0

* C1
xc1_1 c1 vss cap_cmim w=70.7u l=70.7u          $ 24 x 7.5 pF, 5000 um2 each, under the 5625 um2 MIM.g limit
xc1_2 c1 vss cap_cmim w=70.7u l=70.7u
xc1_3 c1 vss cap_cmim w=70.7u l=70.7u
xc1_4 c1 vss cap_cmim w=70.7u l=70.7u
xc1_5 c1 vss cap_cmim w=70.7u l=70.7u
xc1_6 c1 vss cap_cmim w=70.7u l=70.7u
xc1_7 c1 vss cap_cmim w=70.7u l=70.7u
xc1_8 c1 vss cap_cmim w=70.7u l=70.7u
xc1_9 c1 vss cap_cmim w=70.7u l=70.7u
xc1_10 c1 vss cap_cmim w=70.7u l=70.7u
xc1_11 c1 vss cap_cmim w=70.7u l=70.7u
xc1_12 c1 vss cap_cmim w=70.7u l=70.7u
xc1_13 c1 vss cap_cmim w=70.7u l=70.7u
xc1_14 c1 vss cap_cmim w=70.7u l=70.7u
xc1_15 c1 vss cap_cmim w=70.7u l=70.7u
xc1_16 c1 vss cap_cmim w=70.7u l=70.7u
xc1_17 c1 vss cap_cmim w=70.7u l=70.7u
xc1_18 c1 vss cap_cmim w=70.7u l=70.7u
xc1_19 c1 vss cap_cmim w=70.7u l=70.7u
xc1_20 c1 vss cap_cmim w=70.7u l=70.7u
xc1_21 c1 vss cap_cmim w=70.7u l=70.7u
xc1_22 c1 vss cap_cmim w=70.7u l=70.7u
xc1_23 c1 vss cap_cmim w=70.7u l=70.7u
xc1_24 c1 vss cap_cmim w=70.7u l=70.7u

* C2
xc2 vctrl vss cap_cmim w=62.1u l=62.1u                        $ 5.8 pF

* WIRE LOADS
cw_vctrl vctrl vss 10f     $ 50 um
cw_rmid rmid vss 2f        $ 10 um
cw_c1 c1 vss 40f           $ 200 um across the C1 array
.ends lpf
