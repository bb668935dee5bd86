.subckt lvlshift p0 p1 out outb rail vdd vss

* INPUT COUPLING
xc0 p0 a0 cap_cmim w=3.6u l=3.6u $ 20 fF, about 5 times the first gate so the swing survives
xc1 p1 a1 cap_cmim w=3.6u l=3.6u $ same as xc0

* SELF-BIASED INVERTERS
* The feedback pair holds each input at its own trip point, so the crossing sits at the
* mean of the ring waveform whatever the rail and VDD.
* xpf0 conducts while n0 is high and xnf0 while it is low. The PMOS is wider to match them,
* because an unequal pair moves the bias off the trip point and skewed the duty cycle to 55 %.
xpa0 n0 a0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ trip point near VDD/2
xna0 n0 a0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same inverter
xnf0 n0 vdd a0 vss sg13_lv_nmos w=0.15u l=4u ng=1 $ several hundred kohm, corner near 20 MHz with xc0
xpf0 n0 vss a0 vdd sg13_lv_pmos w=0.7u l=4u ng=1 $ balances xnf0, see above
xpa1 n1 a1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as xpa0
xna1 n1 a1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as xna0
xnf1 n1 vdd a1 vss sg13_lv_nmos w=0.15u l=4u ng=1 $ as xnf0
xpf1 n1 vss a1 vdd sg13_lv_pmos w=0.7u l=4u ng=1 $ as xpf0

* SECOND STAGE AND CROSS COUPLING
* x follows p0 and y follows p1. The weak pair forces them apart, so they cross halfway
* between the p0 and p1 edges, where the duty cycle is 50 % by symmetry.
xpx x n0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the latch strength
xnx x n0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same inverter
xpy y n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as xpx
xny y n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as xnx
xplx x y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ weak latch
xnlx x y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ weak latch
xply y x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ weak latch
xnly y x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ weak latch

* OUTPUT DRIVERS
xpo out y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ FO4 into div2, outbuf and wire, 77.6 ps at 1.2 V (tables/inverter_delay.csv)
xno out y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same inverter
xpob outb x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches out
xnob outb x vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same inverter

* WIRE LOADS
cw_p0 p0 vss 2f $ 10 um from the ring
cw_p1 p1 vss 2f $ 10 um from the ring
cw_a0 a0 vss 0.4f $ 2 um
cw_a1 a1 vss 0.4f $ 2 um
cw_n0 n0 vss 0.6f $ 3 um
cw_n1 n1 vss 0.6f $ 3 um
cw_x x vss 1f $ 5 um
cw_y y vss 1f $ 5 um
cw_out out vss 1f $ 5 um to the cell edge
cw_outb outb vss 1f $ 5 um to the cell edge
.ends lvlshift
