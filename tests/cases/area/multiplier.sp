.subckt wide in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
.ends wide
