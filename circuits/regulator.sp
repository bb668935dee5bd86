.subckt regulator vref rail en ibias vdd vss

* ENABLE
xpinv enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ minimum inverter
xninv enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* BIAS
xpbias ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=2       $ 20 uA diode, long L for matching
xpmir pmir ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=2         $ 1:1 copy
xpen pmir enb nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ switch, under 10 mV drop
xndiode nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1      $ 20 uA, one tail unit

* The tail gate is filtered (about 1 MHz) because bias noise reached the rail
* through the unbalanced mirror and doubled the output noise.
xrfilt nbias nfilt vss rppd w=1u l=80u b=0                   $ about 21 kohm
xcfilt vss nfilt vss vss sg13_lv_nmos w=40u l=20u ng=4       $ about 8 pF of gate
xnoff nfilt enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1       $ holds the tail off with en low
xntail tail nfilt vss vss sg13_lv_nmos w=280u l=1u ng=140    $ 140 units, 2.8 mA, crossover above 25 MHz at the lightest ring load

* OTA
* The rail goes to the diode side of the mirror, vref to the output side.
* The pair is kept small because both drains follow vdd, and its gate capacitance
* couples that ripple into vref, which sees only the loop filter's 4.5 kohm and C2.
xnsense d1 rail tail vss sg13_lv_nmos w=120u l=0.26u ng=6    $ gm/ID 11 at 12 uA/um, L 0.26 (tables/gmid.csv)
xnref gate vref tail vss sg13_lv_nmos w=120u l=0.26u ng=6    $ matched to xnsense
xpload d1 d1 vdd vdd sg13_lv_pmos w=1080u l=0.5u ng=48       $ gm/ID 13 at 1.3 uA/um, L 0.5 (tables/gmid.csv), d1 headroom
xpout gate d1 vdd vdd sg13_lv_pmos w=1080u l=0.5u ng=48      $ matched to xpload

* COMPENSATION
* Series R and C from the pass gate to vdd give the OTA a zero near 4 MHz and
* keep the gate on vdd at high frequency. The gate's residual ripple times the
* pass gm sets the supply rejection at 40 MHz, so R is kept low. The zero sits
* well below the crossover of the lightest ring load (1.6 mA in ss_hot), and
* R C_gate of the pass device limits the margin at the heaviest (4.8 mA in ff_cold).
* See doc/failures/regulator-ring-load.md.
xrz gate zc vss rppd w=2u l=1.5u b=0                         $ about 230 ohm, sets the crossover
xcz1 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10           $ 32 x 5.5 pF of PMOS gate, about 180 pF
xcz2 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz3 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz4 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz5 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz6 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz7 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz8 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz9 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz10 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz11 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz12 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz13 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz14 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz15 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz16 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz17 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz18 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz19 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz20 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz21 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz22 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz23 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz24 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz25 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz26 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz27 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz28 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz29 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz30 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz31 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10
xcz32 vdd zc vdd vdd sg13_lv_pmos w=100u l=5u ng=10

* PASS DEVICE
xpass rail gate vdd vdd sg13_lv_pmos w=2000u l=0.26u ng=200  $ 2.8 mA at Vsd 0.24 V in ss_hot and 4.8 mA in ff_cold, no wider because its gm carries supply ripple
xpoff gate en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1         $ pulls the gate to vdd with en low

* RAIL DECAP
* NMOS gate capacitance is used instead of cap_cmim, because the loop filter
* already takes most of the MIM area. About 12.5 fF/um2 over the rail range.
xdec1 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80        $ 18 x 25 pF, about 450 pF
xdec2 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec3 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec4 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec5 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec6 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec7 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec8 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec9 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec10 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec11 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec12 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec13 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec14 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec15 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec16 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec17 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80
xdec18 vss rail vss vss sg13_lv_nmos w=400u l=5u ng=80

* WIRE LOADS
cw_vref vref vss 10f       $ 50 um
cw_rail rail vss 90f       $ 450 um across the decap
cw_en en vss 4f            $ 20 um
cw_enb enb vss 4f          $ 20 um
cw_ibias ibias vss 4f      $ 20 um
cw_pmir pmir vss 2f        $ 10 um
cw_nbias nbias vss 2f      $ 10 um
cw_nfilt nfilt vss 10f     $ 50 um
cw_tail tail vss 6f        $ 30 um
cw_d1 d1 vss 6f            $ 30 um
cw_gate gate vss 80f       $ 400 um along the pass device
cw_zc zc vss 40f           $ 200 um
.ends regulator
