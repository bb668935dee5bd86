.subckt lvlshift p0 p1 out outb rail en vdd vss

* LOCAL SUPPLY
* The shifter runs from vdd through a low-pass of about 2 MHz, because its delay is on the
* output's phase path and moved by 14.6 ps p-p for 10 mV of 40 MHz ripple at ss_hot.
* The resistor drops about 40 mV at 1 GHz. See doc/failures/lvlshift-supply-ripple.md.
* The header cuts vls in power-down, because the decap's gate leakage alone is 8 uA at tt
* and 22 uA at ff_cold. It adds about 7 mV at 200 uA at ss_hot to the resistor's drop.
xpcut cut en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ static, drives the header gate
xncut cut en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same inverter
xphead vhead cut vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 $ about 35 ohm at ss_hot
xrls vhead vls vss rppd w=8u l=9u b=0 $ about 300 ohm, low drop for 130 to 200 uA
xcls1 vss vls vss vss sg13_lv_nmos w=1000u l=5u ng=200 $ 4 x 62 pF of gate, 75 ns with xrls
xcls2 vss vls vss vss sg13_lv_nmos w=1000u l=5u ng=200
xcls3 vss vls vss vss sg13_lv_nmos w=1000u l=5u ng=200
xcls4 vss vls vss vss sg13_lv_nmos w=1000u l=5u ng=200

* ENABLE
* The buffer runs from vls, so that while on the feedback gates sit at vls and vss as before.
xpoff off en vls vls sg13_lv_pmos w=0.3u l=0.13u ng=1 $ static, size is free
xnoff off en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ same inverter
xpon on off vls vls sg13_lv_pmos w=0.3u l=0.13u ng=1 $ static
xnon on off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ same inverter

* INPUT COUPLING
* The top plate comes first. The bottom plate goes on the ring node, whose stage drives its
* substrate capacitance easily, and not on the coupled input.
xc0 a0 p0 cap_cmim w=3.6u l=3.6u $ 20 fF, about 5 times the first gate so the swing survives
xc1 a1 p1 cap_cmim w=3.6u l=3.6u $ same as xc0

* SELF-BIASED INVERTERS
* The feedback pair holds each input at its own trip point, so the crossing sits at the
* mean of the ring waveform whatever the rail and VDD.
* xpf0 conducts while n0 is high and xnf0 while it is low. The PMOS is wider to match them,
* because an unequal pair moves the bias off the trip point and skewed the duty cycle to 55 %.
xpa0 n0 a0 vls vls sg13_lv_pmos w=2u l=0.13u ng=1 $ trip point near VDD/2
xna0 n0 a0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same inverter
xnf0 n0 on a0 vss sg13_lv_nmos w=0.15u l=4u ng=1 $ several hundred kohm, corner near 20 MHz with xc0
xpf0 n0 off a0 vls sg13_lv_pmos w=0.7u l=4u ng=1 $ balances xnf0, see above
xpa1 n1 a1 vls vls sg13_lv_pmos w=2u l=0.13u ng=1 $ as xpa0
xna1 n1 a1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as xna0
xnf1 n1 on a1 vss sg13_lv_nmos w=0.15u l=4u ng=1 $ as xnf0
xpf1 n1 off a1 vls sg13_lv_pmos w=0.7u l=4u ng=1 $ as xpf0

* POWER-DOWN CLAMPS
* With en low the feedback pairs open and the inputs are clamped apart, a0 low and a1 high,
* which puts x low and y high, the state the weak latch holds. out stays low while vls
* decays through the decap's leakage, so div2 never sees a mid-supply clock. Clamping both
* inputs low would force x and y low together against the latch and draw a crowbar current.
* Each input carries one clamp and one dummy of the other type, so both see the same load.
xnc0 a0 off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, only holds a0
xpc0 a0 vls vls vls sg13_lv_pmos w=0.15u l=0.13u ng=1 $ dummy, always off
xpc1 a1 on vls vls sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, only holds a1
xnc1 a1 vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ dummy, always off

* SECOND STAGE AND CROSS COUPLING
* x follows p0 and y follows p1. The weak pair forces them apart, so they cross halfway
* between the p0 and p1 edges, where the duty cycle is 50 % by symmetry.
xpx x n0 vls vls sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the latch strength
xnx x n0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same inverter
xpy y n1 vls vls sg13_lv_pmos w=2u l=0.13u ng=1 $ as xpx
xny y n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as xnx
xplx x y vls vls sg13_lv_pmos w=1u l=0.13u ng=1 $ weak latch
xnlx x y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ weak latch
xply y x vls vls sg13_lv_pmos w=1u l=0.13u ng=1 $ weak latch
xnly y x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ weak latch

* OUTPUT DRIVERS
xpo out y vls vls sg13_lv_pmos w=4u l=0.13u ng=2 $ FO4 into div2, outbuf and wire, 77.6 ps at 1.2 V (tables/inverter_delay.csv)
xno out y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same inverter
xpob outb x vls vls sg13_lv_pmos w=4u l=0.13u ng=2 $ matches out
xnob outb x vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same inverter

* OUTPUT HOLD
* Once vls has decayed nothing drives out, and gate leakage of the loads lifted it to 0.11 V
* at tt. cut holds it at vss instead. outb follows vls down and carries a dummy for balance.
xnhold out cut vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, only fights leakage
xnholdb outb vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ dummy, always off

.ends lvlshift
