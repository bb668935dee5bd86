.subckt pll a b vdd vss
xfilter a m vdd vss filter
xinv m b vdd vss inv
cw m vss 2f
.ends pll
