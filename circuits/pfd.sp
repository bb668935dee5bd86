.subckt pfd ref div up upb dn dnb vdd vss

* REFERENCE FLIP-FLOP
* NAND latches, set by the rising edge of ref and cleared by rstb. The arm latch
* (armu, narmu) keeps the flip-flop from setting again until ref has gone low.
xrefset setbu ref narmu rstb vdd vss pfd_nand3
xrefarm armu rstb narmu vdd vss pfd_nand2
xrefnarm narmu ref armu vdd vss pfd_nand2
xrefq qu setbu qbu vdd vss pfd_nand2
xrefqb qbu rstb qu vdd vss pfd_nand2
xupinv upn qu vdd vss pfd_inv
xupdrv up upn vdd vss pfd_drv
xupbinv upbn qbu vdd vss pfd_inv
xupbdrv upb upbn vdd vss pfd_drv

* DIVIDER FLIP-FLOP
xdivset setbd div narmd rstb vdd vss pfd_nand3
xdivarm armd rstb narmd vdd vss pfd_nand2
xdivnarm narmd div armd vdd vss pfd_nand2
xdivq qd setbd qbd vdd vss pfd_nand2
xdivqb qbd rstb qd vdd vss pfd_nand2
xdninv dnn qd vdd vss pfd_inv
xdndrv dn dnn vdd vss pfd_drv
xdnbinv dnbn qbd vdd vss pfd_inv
xdnbdrv dnb dnbn vdd vss pfd_drv

* RESET PATH
* One wide NAND clears both flip-flops, which gives up and dn pulses of about 250 ps at tt.
xrstnand rstb qu qd vdd vss pfd_rstnand

* WIRE LOADS
cw_setbu setbu vss 1f     $ 5 um
cw_setbd setbd vss 1f     $ 5 um
cw_armu armu vss 1f       $ 5 um
cw_armd armd vss 1f       $ 5 um
cw_narmu narmu vss 1f     $ 5 um
cw_narmd narmd vss 1f     $ 5 um
cw_qu qu vss 2f           $ 10 um
cw_qd qd vss 2f           $ 10 um
cw_qbu qbu vss 1f         $ 5 um
cw_qbd qbd vss 1f         $ 5 um
cw_rstb rstb vss 3f       $ 15 um, both flip-flops
cw_upn upn vss 1f         $ 5 um
cw_upbn upbn vss 1f       $ 5 um
cw_dnn dnn vss 1f         $ 5 um
cw_dnbn dnbn vss 1f       $ 5 um
cw_up up vss 4f           $ 20 um to the pump
cw_upb upb vss 4f         $ 20 um to the pump
cw_dn dn vss 4f           $ 20 um to the pump
cw_dnb dnb vss 4f         $ 20 um to the pump
.ends pfd

.subckt pfd_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     $ p/n 3 for equal edges, sg13_lv pmos is weak
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pfd_inv

.subckt pfd_nand2 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xna y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1      $ series pair at twice the inverter width
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends pfd_nand2

.subckt pfd_nand3 y a b c vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpc y c vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xna y a mid1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ series stack at three times the inverter width
xnb mid1 b mid2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xnc mid2 c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends pfd_nand3

.subckt pfd_drv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     $ one pump gate and 20 um of wire
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pfd_drv

.subckt pfd_rstnand y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2    $ FO3 into six latch inputs, FO4 77.6 ps at 1.2 V (tables/inverter_delay.csv)
xpb y b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xna y a mid vss sg13_lv_nmos w=3u l=0.13u ng=2      $ series pair at twice the driver width
xnb mid b vss vss sg13_lv_nmos w=3u l=0.13u ng=2
.ends pfd_rstnand
