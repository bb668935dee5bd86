.subckt outbuf in ref gate bypass out vdd vss

* LOCAL SUPPLY
* The buffer runs from vdd through a low-pass near 2.5 MHz, because its delay moved clk_out
* by 9.9 ps p-p for 10 mV of 40 MHz ripple at ss_hot. clk_out swings to vob, which sits 73 mV
* below vdd at 1 GHz at ss_hot. See doc/failures/ripple-outbuf-path.md.
xrob vdd vob vss rppd w=10u l=7u b=0 $ about 200 ohm, low drop for the spine current at 1 GHz
xcob1 vss vob vss vss sg13_lv_nmos w=1000u l=5u ng=200 $ 5 x 62 pF of gate, 60 ns with xrob
xcob2 vss vob vss vss sg13_lv_nmos w=1000u l=5u ng=200
xcob3 vss vob vss vss sg13_lv_nmos w=1000u l=5u ng=200
xcob4 vss vob vss vss sg13_lv_nmos w=1000u l=5u ng=200
xcob5 vss vob vss vss sg13_lv_nmos w=1000u l=5u ng=200

* SOURCE SELECT
xpsel1 in bypass select vob sg13_lv_pmos w=2u l=0.13u ng=1 $ transmission gate, passes in while bypass is low
xnsel1 in bypassb select vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same gate
xpsel2 ref bypassb select vob sg13_lv_pmos w=2u l=0.13u ng=1 $ passes ref while bypass is high
xnsel2 ref bypass select vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same gate
xpbyp bypassb bypass vob vob sg13_lv_pmos w=0.6u l=0.13u ng=1 $ static control
xnbyp bypassb bypass vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same inverter

* CLOCK
xpclk1 selectb select vob vob sg13_lv_pmos w=2u l=0.13u ng=1 $ restores the edge after the pass gates
xnclk1 selectb select vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same inverter
xpclk2 clock selectb vob vob sg13_lv_pmos w=3u l=0.13u ng=1 $ NAND input and the latch clock
xnclk2 clock selectb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ same inverter
xpclk3 clockb clock vob vob sg13_lv_pmos w=0.6u l=0.13u ng=1 $ latch only
xnclk3 clockb clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same inverter

* GATE LATCH
* transparent while the clock is low, so enable can only change while out is already low
xplat1 gate clock latch vob sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum, gate is slow
xnlat1 gate clockb latch vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same gate
xplat2 latchb latch vob vob sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum
xnlat2 latchb latch vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same inverter
xplat3 enable latchb vob vob sg13_lv_pmos w=1u l=0.13u ng=1 $ NAND input and the keeper
xnlat3 enable latchb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter
xplat4 enable clockb latch vob sg13_lv_pmos w=0.6u l=0.13u ng=1 $ keeper gate, closed while the clock is low
xnlat4 enable clock latch vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same gate

* GATING NAND
xpnand1 gated clock vob vob sg13_lv_pmos w=2u l=0.13u ng=1 $ matched to the series NMOS for duty cycle
xpnand2 gated enable vob vob sg13_lv_pmos w=2u l=0.13u ng=1 $ same NAND
xnnand1 gated clock nand_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 $ clock device next to the output
xnnand2 nand_stack enable vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same stack

* SPINE DRIVER
xpdrv1 drive1 gated vob vob sg13_lv_pmos w=3u l=0.13u ng=1 $ first taper stage
xndrv1 drive1 gated vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ same inverter
xpdrv2 drive2 drive1 vob vob sg13_lv_pmos w=10u l=0.13u ng=2 $ second taper stage
xndrv2 drive2 drive1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ same inverter
xpdrv3 out drive2 vob vob sg13_lv_pmos w=32u l=0.13u ng=8 $ under 80 ps into 100 fF, FO4 107.8 ps at ss_hot 1.14 V (tables/inverter_delay.csv)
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
cw_vob vob vss 20f $ 100 um across the decap
.ends outbuf
