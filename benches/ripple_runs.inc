* RUNS THROUGH THE REGULATOR
* The quiet run is the reference for every other run, edge by edge, so the settling
* that all runs share cancels. 30 ns lets the ring's start-up pass, and the 80 ns that
* follow hold three whole ripple periods.
unset autostop
reset
tran 20p 110n 30n
wrdata ripple_quiet.dat v(clk_out) v(nom) v(rail)

alterparam ripple_reg = 0.01
alterparam ripple_dec = 0.01
alterparam ripple_ls = 0.01
alterparam ripple_div = 0.01
alterparam ripple_out = 0.01
reset
tran 20p 110n 30n
wrdata ripple_total.dat v(clk_out) v(nom) v(rail)
