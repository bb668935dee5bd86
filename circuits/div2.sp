.subckt div2 in en out outb vdd vss

* TSPC TOGGLE FLOP
* q is inverted through the three stages and fed back as data, so it toggles on each rising edge of in
xp1 s1 q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ two in series, settles within a half cycle at 1.6 GHz
xp2 st1 in s1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ same stack
xn1 st1 q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ single device to ground
xp3 st2 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge while in is low
xn2 st2 st1 s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ evaluate within a quarter cycle
xn3 s2 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same stack
xp4 q st2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives the data gates and the output inverter
xn4 q in s3 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series
xn5 s3 st2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same stack

* POWER-DOWN
* With the clock stopped low q is held by nothing, and at ff_cold div2 drew 96 uA through the
* output inverter. en low holds q high, so out rests high.
xpq q en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak, only fights leakage

* OUTPUTS
xpob outb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ small, keeps the load off the dynamic node
xnob outb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter
xpo out outb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ FO4 into 10 fF of loads, 77.6 ps at 1.2 V (tables/inverter_delay.csv)
xno out outb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ same inverter
.ends div2
