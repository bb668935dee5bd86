.subckt inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xn out in vss vss sg13_lv_nmos w=1u l=0.5u ng=1
.ends inv
