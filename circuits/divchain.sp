.subckt divchain in p0 p1 p2 p3 out vdd vss

* 2/3 CELLS
xcell0 in mode1 p0 clock1 mode0 vdd vss div23
xcell1 clock1 extend1 p1 clock2 mode1 vdd vss div23
xcell2 clock2 vdd p2 clock3 mode2 vdd vss div23

* RANGE EXTENSION
* with p3 low the last cell is dropped, because its mode input to cell 1 is forced high
xpe1 mode2b mode2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum logic, mode2 is slow
xne1 mode2b mode2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same inverter
xpe2 extend1 mode2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ NAND, drives cell 1 mode input
xpe3 extend1 p3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ same NAND
xne2 extend1 mode2b extend_stack vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ two in series
xne3 extend_stack p3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ same stack

* OUTPUT BUFFER
xpb1 outb mode0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ light load on the first cell's mode output
xnb1 outb mode0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter
xpb2 out outb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ pfd div input and 50 um of wire
xnb2 out outb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ same inverter

* WIRE LOADS
cw_mode2b mode2b vss 0.4f $ 2 um
cw_extend_stack extend_stack vss 0.2f $ 1 um
cw_extend1 extend1 vss 2f $ 10 um
cw_outb outb vss 0.4f $ 2 um
cw_out out vss 10f $ 50 um, to the pfd
.ends divchain
