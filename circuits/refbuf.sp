.subckt refbuf in out vdd vss

* INPUT SQUARER
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ small for the 50 ohm source, FO1 26.3 ps at 1.2 V (tables/inverter_delay.csv)
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ p/n 2 for a mid-rail threshold

* OUTPUT DRIVER
xp2 out mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2    $ FO3 into pfd.ref and 15 fF, FO4 77.6 ps at 1.2 V (tables/inverter_delay.csv)
xn2 out mid vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* WIRE LOADS
cw_mid mid vss 2f     $ 10 um
cw_out out vss 4f     $ 20 um to the pfd input
.ends refbuf
