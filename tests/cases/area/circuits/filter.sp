.subckt filter a b vdd vss
xi1 a m vdd vss inv
xi2 m b vdd vss inv
xr a b vss rppd w=1u l=10u b=0
xc b vss cap_cmim w=10u
+ l=20u
cw a vss 5f
.ends filter
