.subckt ring rail band0 band1 band2 p0 p1 p2 vdd vss

* RING
* L is 0.26 um for flicker noise and a ring gain near 3 /V in the lock window, at the cost of top speed
xp0 p0 p2 rail rail sg13_lv_pmos w=120u l=0.26u ng=60 $ 1.5 times the NMOS gave the fastest ring
xn0 p0 p2 vss vss sg13_lv_nmos w=80u l=0.26u ng=40 $ band 7 speed, FO1 104 ps at 0.9 V, L 0.26 (tables/inverter_delay.csv)
xp1 p1 p0 rail rail sg13_lv_pmos w=120u l=0.26u ng=60 $ same stage
xn1 p1 p0 vss vss sg13_lv_nmos w=80u l=0.26u ng=40 $ same stage
xp2 p2 p1 rail rail sg13_lv_pmos w=120u l=0.26u ng=60 $ same stage
xn2 p2 p1 vss vss sg13_lv_nmos w=80u l=0.26u ng=40 $ same stage

* DECODER SUPPLY
* The decoder runs from vdd through a low-pass of about 1.3 MHz, because supply ripple on the
* switch gates moves the bank capacitance and so the ring phase. The decoder is static and
* draws only leakage, so the drop across the resistor stays under 1 mV.
* See doc/failures/ring-decoder-supply.md.
xrdec vdd vdec vss rppd w=1u l=190u b=0 $ about 50 kohm
xcdec vss vdec vss vss sg13_lv_nmos w=20u l=10u ng=2 $ about 2.5 pF of gate, 125 ns with xrdec

* THERMOMETER DECODER
* t1 is high below band 7, t2 below band 6 and so on, so each lower band adds the next larger MIM
xd1p1 t1 band2 vdec vdec sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum, static gates
xd1p2 t1 band1 vdec vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd1p3 t1 band0 vdec vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd1n1 t1 band2 d1a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, static gates
xd1n2 d1a band1 d1b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd1n3 d1b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2p1 t2 band2 vdec vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd2p2 t2 band1 vdec vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd2n1 t2 band2 d2a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2n2 d2a band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd3p1 t3 band2 vdec vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd3p2 d3a band1 vdec vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd3p3 t3 band0 d3a vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd3n1 t3 band2 d3b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd3n2 d3b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd3n3 d3b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd4p1 t4 band2 vdec vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd4n1 t4 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd5p1 d5a band2 vdec vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd5p2 t5 band1 d5a vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd5p3 t5 band0 d5a vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd5n1 t5 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd5n2 t5 band1 d5b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd5n3 d5b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd6p1 d6a band2 vdec vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd6p2 t6 band1 d6a vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd6n1 t6 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd6n2 t6 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd7p1 d7a band2 vdec vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd7p2 d7b band1 d7a vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd7p3 t7 band0 d7b vdec sg13_lv_pmos w=1u l=0.13u ng=1
xd7n1 t7 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd7n2 t7 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd7n3 t7 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* BAND BANKS
* Each MIM is 0.215 times the node's total load below it, so every band steps by about 1.22 at tt.
* The switches are all the same width because a larger MIM is only switched in at a slower band.
* An off switch leaves its bottom plate floating on the drain junction, which stays on the node at band 7.
xc0_1 p0 m0_1 cap_cmim w=10.78u l=10.78u $ 176.0 fF
xs0_1 m0_1 t1 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2 $ RC under a tenth of the band 6 period
xc0_2 p0 m0_2 cap_cmim w=11.89u l=11.89u $ 214.0 fF
xs0_2 m0_2 t2 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2 $ RC under a tenth of the band 5 period
xc0_3 p0 m0_3 cap_cmim w=13.11u l=13.11u $ 259.9 fF
xs0_3 m0_3 t3 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2 $ RC under a tenth of the band 4 period
xc0_4 p0 m0_4 cap_cmim w=14.46u l=14.46u $ 316.0 fF
xs0_4 m0_4 t4 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2 $ RC under a tenth of the band 3 period
xc0_5 p0 m0_5 cap_cmim w=15.94u l=15.94u $ 383.7 fF
xs0_5 m0_5 t5 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2 $ RC under a tenth of the band 2 period
xc0_6 p0 m0_6 cap_cmim w=17.58u l=17.58u $ 466.4 fF
xs0_6 m0_6 t6 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2 $ RC under a tenth of the band 1 period
xc0_7 p0 m0_7 cap_cmim w=19.38u l=19.38u $ 566.5 fF
xs0_7 m0_7 t7 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2 $ RC under a tenth of the band 0 period

* node p1, as p0
xc1_1 p1 m1_1 cap_cmim w=10.78u l=10.78u
xs1_1 m1_1 t1 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2
xc1_2 p1 m1_2 cap_cmim w=11.89u l=11.89u
xs1_2 m1_2 t2 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2
xc1_3 p1 m1_3 cap_cmim w=13.11u l=13.11u
xs1_3 m1_3 t3 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2
xc1_4 p1 m1_4 cap_cmim w=14.46u l=14.46u
xs1_4 m1_4 t4 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2
xc1_5 p1 m1_5 cap_cmim w=15.94u l=15.94u
xs1_5 m1_5 t5 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2
xc1_6 p1 m1_6 cap_cmim w=17.58u l=17.58u
xs1_6 m1_6 t6 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2
xc1_7 p1 m1_7 cap_cmim w=19.38u l=19.38u
xs1_7 m1_7 t7 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2

* node p2, as p0
xc2_1 p2 m2_1 cap_cmim w=10.78u l=10.78u
xs2_1 m2_1 t1 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2
xc2_2 p2 m2_2 cap_cmim w=11.89u l=11.89u
xs2_2 m2_2 t2 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2
xc2_3 p2 m2_3 cap_cmim w=13.11u l=13.11u
xs2_3 m2_3 t3 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2
xc2_4 p2 m2_4 cap_cmim w=14.46u l=14.46u
xs2_4 m2_4 t4 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2
xc2_5 p2 m2_5 cap_cmim w=15.94u l=15.94u
xs2_5 m2_5 t5 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2
xc2_6 p2 m2_6 cap_cmim w=17.58u l=17.58u
xs2_6 m2_6 t6 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2
xc2_7 p2 m2_7 cap_cmim w=19.38u l=19.38u
xs2_7 m2_7 t7 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2
.ends ring
