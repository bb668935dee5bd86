.subckt outbuf in ref gate bypass out vdd vss

* SOURCE SELECT
xpsel1 in bypass select vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ transmission gate, passes in while bypass is low
xnsel1 in bypassb select vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same gate
xpsel2 ref bypassb select vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ passes ref while bypass is high
xnsel2 ref bypass select vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same gate
xpbyp bypassb bypass vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ static control
xnbyp bypassb bypass vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same inverter

* CLOCK
xpclk1 selectb select vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ restores the edge after the pass gates
xnclk1 selectb select vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same inverter
xpclk2 clock selectb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ NAND input and the latch clock
xnclk2 clock selectb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ same inverter
xpclk3 clockb clock vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ latch only
xnclk3 clockb clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same inverter

* GATE LATCH
* transparent while the clock is low, so enable can only change while out is already low
xplat1 gate clock latch vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum, gate is slow
xnlat1 gate clockb latch vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same gate
xplat2 latchb latch vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum
xnlat2 latchb latch vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same inverter
xplat3 enable latchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ NAND input and the keeper
xnlat3 enable latchb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter
xplat4 enable clockb latch vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ keeper gate, closed while the clock is low
xnlat4 enable clock latch vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same gate

* GATING NAND
xpnand1 gated clock vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matched to the series NMOS for duty cycle
xpnand2 gated enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ same NAND
xnnand1 gated clock nand_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 $ clock device next to the output
xnnand2 nand_stack enable vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same stack

* SPINE DRIVER
xpdrv1 drive1 gated vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ first taper stage
xndrv1 drive1 gated vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ same inverter
xpdrv2 drive2 drive1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ second taper stage
xndrv2 drive2 drive1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ same inverter
xpdrv3 out drive2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ under 80 ps into 100 fF, FO4 107.8 ps at ss_hot 1.14 V (tables/inverter_delay.csv)
xndrv3 out drive2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ same inverter

* WIRE LOADS
cw_bypassb bypassb vss 1f $ 5 um
cw_select select vss 1f $ 5 um
cw_selectb selectb vss 0.6f $ 3 um
cw_clock clock vss 2f $ 10 um
cw_clockb clockb vss 0.6f $ 3 um
cw_latch latch vss 0.6f $ 3 um
cw_latchb latchb vss 0.4f $ 2 um
cw_enable enable vss 1f $ 5 um
cw_nand_stack nand_stack vss 0.2f $ 1 um
cw_gated gated vss 1f $ 5 um
cw_drive1 drive1 vss 1f $ 5 um
cw_drive2 drive2 vss 2f $ 10 um
cw_out out vss 4f $ 20 um, to the spine
.ends outbuf
