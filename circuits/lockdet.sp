.subckt lockdet up dn ref wide vdd vss

* PULSE
xpulse pulseb up dn vdd vss lockdet_nor2                 $ low while up or dn is on

* DELAY LINE
xdelay1 delay1 pulseb vdd vss lockdet_slow
xdelay2 delay2 delay1 vdd vss lockdet_slow
xdelay3 delay3 delay2 vdd vss lockdet_slow
xdelay4 delay4 delay3 vdd vss lockdet_slow
xdelay5 delay5 delay4 vdd vss lockdet_slow
xdelay6 delay6 delay5 vdd vss lockdet_trim             $ centres the corners in 0.6 to 1.5 ns
xlate late pulseb delay6 vdd vss lockdet_nor2            $ high once a pulse outlasts the line

* CAPTURE LATCH
xcaptureb captureb late capture vdd vss lockdet_nor2
xcapture capture clear captureb vdd vss lockdet_nor2

* CLOCK AND CLEAR
* The clear pulse starts three gates after the master below has closed on the falling edge
* of ref, so the flop keeps the cycle's result before the latch is emptied. It must last
* about 0.5 ns to turn the latch over (doc/failures/lockdet-clear-pulse.md).
xrefb refb ref vdd vss lockdet_inv
xrefc refc refb vdd vss lockdet_inv
xclock1 clock1 refc vdd vss lockdet_inv
xclock2 clock2 clock1 vdd vss lockdet_inv
xclock3 clock3 clock2 vdd vss lockdet_slow
xclock4 clock4 clock3 vdd vss lockdet_slow
xclock5 clock5 clock4 vdd vss lockdet_slow
xclear clear clock2 clock5 vdd vss lockdet_nor2         $ three long-channel stages wide, about 0.5 ns

* OUTPUT FLOP
* Master open while ref is high, slave open while ref is low, so wide moves only on the
* falling edge of ref and holds through the next rising edge.
xmaster_in capture master refc refb vdd vss lockdet_pass
xmaster_out masterb master vdd vss lockdet_inv
xmaster_keep masterk masterb vdd vss lockdet_keep
xmaster_loop masterk master refb refc vdd vss lockdet_pass
xslave_in masterb slave refb refc vdd vss lockdet_pass
xslave_out slaveb slave vdd vss lockdet_inv
xslave_keep slavek slaveb vdd vss lockdet_keep
xslave_loop slavek slave refc refb vdd vss lockdet_pass

* OUTPUT
xwideb wideb slaveb vdd vss lockdet_inv
xwide wide wideb vdd vss lockdet_drv

* WIRE LOADS
cw_pulseb pulseb vss 1f            $ 5 um
cw_delay6 delay6 vss 0.4f          $ 2 um
cw_late late vss 0.4f              $ 2 um
cw_capture capture vss 0.6f        $ 3 um
cw_captureb captureb vss 0.4f      $ 2 um
cw_refb refb vss 1f                $ 5 um
cw_refc refc vss 1.6f              $ 8 um, four pass gates
cw_clear clear vss 0.4f            $ 2 um
cw_master master vss 0.4f          $ 2 um
cw_slave slave vss 0.4f            $ 2 um
cw_wide wide vss 10f               $ 50 um to the sequencer
.ends lockdet

.subckt lockdet_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ p/n 2 for a mid-rail threshold
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lockdet_inv

.subckt lockdet_drv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ one flop input and 50 um of wire
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends lockdet_drv

.subckt lockdet_slow y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1        $ long channel, FO1 160 ps at tt 1.2 V (tables/inverter_delay.csv)
xn y a vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends lockdet_slow

.subckt lockdet_trim y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1       $ FO1 61 ps at tt 1.2 V (tables/inverter_delay.csv), line 0.92 ns
xn y a vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1
.ends lockdet_trim

.subckt lockdet_keep y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1      $ holds the node while its input gate is shut
xn y a vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends lockdet_keep

.subckt lockdet_nor2 y a b vdd vss
xpa stack a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ series pair at twice the inverter width
xpb y b stack vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lockdet_nor2

.subckt lockdet_pass a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp a onb b vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends lockdet_pass
