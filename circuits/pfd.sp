.subckt pfd ref div up upb dn dnb vdd vss

* REFERENCE SIDE
xrefinv refb ref vdd vss pfd_inv
xrefset setu refb armu vdd vss pfd_nor2
xrefarm armu refb armub vdd vss pfd_nor2
xrefarmb armub rst armu vdd vss pfd_nor2
xrefq qu rst qub vdd vss pfd_nor2
xrefqb qub setu qu vdd vss pfd_nor2
xupdrv up qub vdd vss pfd_drv
xupbdrv upb qu vdd vss pfd_drv

* DIVIDER SIDE
xdivinv divb div vdd vss pfd_inv
xdivset setd divb armd vdd vss pfd_nor2
xdivarm armd divb armdb vdd vss pfd_nor2
xdivarmb armdb rst armd vdd vss pfd_nor2
xdivq qd rst qdb vdd vss pfd_nor2
xdivqb qdb setd qd vdd vss pfd_nor2
xdndrv dn qdb vdd vss pfd_drv
xdnbdrv dnb qd vdd vss pfd_drv

* RESET PATH
* The three long-channel inverters set the up/dn overlap near 150 ps so
* that the pump switches always turn fully on (no dead zone).
xrstnand rstn qu qd vdd vss pfd_nand2
xdelay1 rst1 rstn vdd vss pfd_slowinv
xdelay2 rst2 rst1 vdd vss pfd_slowinv
xdelay3 rst rst2 vdd vss pfd_slowinv

* WIRE LOADS
cw_refb refb vss 1f       $ 5 um
cw_divb divb vss 1f       $ 5 um
cw_setu setu vss 1f       $ 5 um
cw_setd setd vss 1f       $ 5 um
cw_armu armu vss 1f       $ 5 um
cw_armd armd vss 1f       $ 5 um
cw_armub armub vss 1f     $ 5 um
cw_armdb armdb vss 1f     $ 5 um
cw_qu qu vss 2f           $ 10 um
cw_qd qd vss 2f           $ 10 um
cw_qub qub vss 1f         $ 5 um
cw_qdb qdb vss 1f         $ 5 um
cw_rstn rstn vss 1f       $ 5 um
cw_rst1 rst1 vss 1f       $ 5 um
cw_rst2 rst2 vss 1f       $ 5 um
cw_rst rst vss 3f         $ 15 um, both sides
cw_up up vss 4f           $ 20 um to the pump
cw_upb upb vss 4f         $ 20 um to the pump
cw_dn dn vss 4f           $ 20 um to the pump
cw_dnb dnb vss 4f         $ 20 um to the pump
.ends pfd

.subckt pfd_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ minimum gate, p/n 2
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pfd_inv

.subckt pfd_nor2 y a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    $ series pair at twice the inverter width
xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pfd_nor2

.subckt pfd_nand2 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1      $ series pair at twice the inverter width
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends pfd_nand2

.subckt pfd_slowinv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1        $ long channel for reset delay, tables/inverter_delay.csv
xn y a vss vss sg13_lv_nmos w=0.5u l=0.4u ng=1
.ends pfd_slowinv

.subckt pfd_drv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ drives two pump gates and 20 um of wire
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends pfd_drv
