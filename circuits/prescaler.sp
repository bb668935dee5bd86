.subckt prescaler in en clr q0 q1 q2 q3 tick vdd vss

* CONTROL INVERTERS
xpclear clearb clr vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ clearb reaches four flops
xnclear clearb clr vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ same inverter
xpenable enb en vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ one mux
xnenable enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter

* COUNTER STAGE 0
* en low recirculates q, so the count holds while the input clock keeps running
xnmux_t count0_qb en count0_d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ toggle path
xpmux_t count0_qb enb count0_d vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ same gate
xnmux_h count0_q enb count0_d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ hold path
xpmux_h count0_q en count0_d vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ same gate
xpcount0_c count0_clockb in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ local clock inverter, FO2
xncount0_c count0_clockb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter
xncount0_in count0_d count0_clockb count0_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input gate, open while the clock is low
xpcount0_in count0_d in count0_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ same gate
xpcount0_m1 count0_master_out count0_master vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ NAND, clear sets this node high
xpcount0_m2 count0_master_out clearb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ same NAND
xncount0_m1 count0_master_out count0_master count0_master_stack vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ two in series
xncount0_m2 count0_master_stack clearb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ same stack
xpcount0_mf count0_master_hold count0_master_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ keeper, only holds the master
xncount0_mf count0_master_hold count0_master_out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same keeper
xncount0_mh count0_master_hold in count0_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ closes the master loop while the clock is high
xpcount0_mh count0_master_hold count0_clockb count0_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ same gate
xncount0_sl count0_master_out in count0_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ slave gate, open while the clock is high
xpcount0_sl count0_master_out count0_clockb count0_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ same gate
xpcount0_s1 count0_slave_stack clr vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ NOR, two PMOS in series
xpcount0_s2 count0_q count0_slave count0_slave_stack vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ same stack
xncount0_s1 count0_q clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clear pulls q low
xncount0_s2 count0_q count0_slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same NOR
xpcount0_qb count0_qb count0_q vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ feedback, toggle input and next clock
xncount0_qb count0_qb count0_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter
xncount0_sh count0_qb count0_clockb count0_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ closes the slave loop while the clock is low
xpcount0_sh count0_qb in count0_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ same gate

* COUNTER STAGE 1
xpcount1_c count1_clockb count0_qb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xncount1_c count1_clockb count0_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xncount1_in count1_qb count1_clockb count1_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xpcount1_in count1_qb count0_qb count1_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xpcount1_m1 count1_master_out count1_master vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xpcount1_m2 count1_master_out clearb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xncount1_m1 count1_master_out count1_master count1_master_stack vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as count0
xncount1_m2 count1_master_stack clearb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as count0
xpcount1_mf count1_master_hold count1_master_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as count0
xncount1_mf count1_master_hold count1_master_out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as count0
xncount1_mh count1_master_hold count0_qb count1_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xpcount1_mh count1_master_hold count1_clockb count1_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xncount1_sl count1_master_out count0_qb count1_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xpcount1_sl count1_master_out count1_clockb count1_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xpcount1_s1 count1_slave_stack clr vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as count0
xpcount1_s2 count1_q count1_slave count1_slave_stack vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as count0
xncount1_s1 count1_q clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xncount1_s2 count1_q count1_slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xpcount1_qb count1_qb count1_q vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xncount1_qb count1_qb count1_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xncount1_sh count1_qb count1_clockb count1_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xpcount1_sh count1_qb count0_qb count1_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0

* COUNTER STAGE 2
xpcount2_c count2_clockb count1_qb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xncount2_c count2_clockb count1_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xncount2_in count2_qb count2_clockb count2_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xpcount2_in count2_qb count1_qb count2_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xpcount2_m1 count2_master_out count2_master vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xpcount2_m2 count2_master_out clearb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xncount2_m1 count2_master_out count2_master count2_master_stack vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as count0
xncount2_m2 count2_master_stack clearb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as count0
xpcount2_mf count2_master_hold count2_master_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as count0
xncount2_mf count2_master_hold count2_master_out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as count0
xncount2_mh count2_master_hold count1_qb count2_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xpcount2_mh count2_master_hold count2_clockb count2_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xncount2_sl count2_master_out count1_qb count2_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xpcount2_sl count2_master_out count2_clockb count2_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xpcount2_s1 count2_slave_stack clr vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as count0
xpcount2_s2 count2_q count2_slave count2_slave_stack vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as count0
xncount2_s1 count2_q clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xncount2_s2 count2_q count2_slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xpcount2_qb count2_qb count2_q vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xncount2_qb count2_qb count2_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xncount2_sh count2_qb count2_clockb count2_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xpcount2_sh count2_qb count1_qb count2_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0

* COUNTER STAGE 3
xpcount3_c count3_clockb count2_qb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xncount3_c count3_clockb count2_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xncount3_in count3_qb count3_clockb count3_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xpcount3_in count3_qb count2_qb count3_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xpcount3_m1 count3_master_out count3_master vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xpcount3_m2 count3_master_out clearb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xncount3_m1 count3_master_out count3_master count3_master_stack vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as count0
xncount3_m2 count3_master_stack clearb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as count0
xpcount3_mf count3_master_hold count3_master_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as count0
xncount3_mf count3_master_hold count3_master_out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as count0
xncount3_mh count3_master_hold count2_qb count3_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xpcount3_mh count3_master_hold count3_clockb count3_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xncount3_sl count3_master_out count2_qb count3_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xpcount3_sl count3_master_out count3_clockb count3_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xpcount3_s1 count3_slave_stack clr vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as count0
xpcount3_s2 count3_q count3_slave count3_slave_stack vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as count0
xncount3_s1 count3_q clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xncount3_s2 count3_q count3_slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xpcount3_qb count3_qb count3_q vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0
xncount3_qb count3_qb count3_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xncount3_sh count3_qb count3_clockb count3_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as count0
xpcount3_sh count3_qb count2_qb count3_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as count0

* TICK DIVIDER
* free running, no clear and no enable, because it clocks the loss-of-reference detector
xptick0_c tick0_clockb in vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ local clock inverter, FO2
xntick0_c tick0_clockb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter
xntick0_in tick0_qb tick0_clockb tick0_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input gate, open while the clock is low
xptick0_in tick0_qb in tick0_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ same gate
xptick0_m tick0_master_out tick0_master vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ master inverter
xntick0_m tick0_master_out tick0_master vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter
xptick0_mf tick0_master_hold tick0_master_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ keeper, only holds the master
xntick0_mf tick0_master_hold tick0_master_out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same keeper
xntick0_mh tick0_master_hold in tick0_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ closes the master loop while the clock is high
xptick0_mh tick0_master_hold tick0_clockb tick0_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ same gate
xntick0_sl tick0_master_out in tick0_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ slave gate, open while the clock is high
xptick0_sl tick0_master_out tick0_clockb tick0_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ same gate
xptick0_s tick0_q tick0_slave vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ slave inverter
xntick0_s tick0_q tick0_slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter
xptick0_qb tick0_qb tick0_q vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ feedback, toggle input and next clock
xntick0_qb tick0_qb tick0_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter
xntick0_sh tick0_qb tick0_clockb tick0_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ closes the slave loop while the clock is low
xptick0_sh tick0_qb in tick0_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ same gate
xptick1_c tick1_clockb tick0_qb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xntick1_c tick1_clockb tick0_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xntick1_in tick1_qb tick1_clockb tick1_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick1_in tick1_qb tick0_qb tick1_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xptick1_m tick1_master_out tick1_master vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xntick1_m tick1_master_out tick1_master vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick1_mf tick1_master_hold tick1_master_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as tick0
xntick1_mf tick1_master_hold tick1_master_out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as tick0
xntick1_mh tick1_master_hold tick0_qb tick1_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick1_mh tick1_master_hold tick1_clockb tick1_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xntick1_sl tick1_master_out tick0_qb tick1_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick1_sl tick1_master_out tick1_clockb tick1_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xptick1_s tick1_q tick1_slave vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xntick1_s tick1_q tick1_slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick1_qb tick1_qb tick1_q vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xntick1_qb tick1_qb tick1_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xntick1_sh tick1_qb tick1_clockb tick1_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick1_sh tick1_qb tick0_qb tick1_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xptick2_c tick2_clockb tick1_qb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xntick2_c tick2_clockb tick1_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xntick2_in tick2_qb tick2_clockb tick2_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick2_in tick2_qb tick1_qb tick2_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xptick2_m tick2_master_out tick2_master vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xntick2_m tick2_master_out tick2_master vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick2_mf tick2_master_hold tick2_master_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as tick0
xntick2_mf tick2_master_hold tick2_master_out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as tick0
xntick2_mh tick2_master_hold tick1_qb tick2_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick2_mh tick2_master_hold tick2_clockb tick2_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xntick2_sl tick2_master_out tick1_qb tick2_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick2_sl tick2_master_out tick2_clockb tick2_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xptick2_s tick2_q tick2_slave vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xntick2_s tick2_q tick2_slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick2_qb tick2_qb tick2_q vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xntick2_qb tick2_qb tick2_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xntick2_sh tick2_qb tick2_clockb tick2_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick2_sh tick2_qb tick1_qb tick2_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xptick3_c tick3_clockb tick2_qb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xntick3_c tick3_clockb tick2_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xntick3_in tick3_qb tick3_clockb tick3_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick3_in tick3_qb tick2_qb tick3_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xptick3_m tick3_master_out tick3_master vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xntick3_m tick3_master_out tick3_master vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick3_mf tick3_master_hold tick3_master_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as tick0
xntick3_mf tick3_master_hold tick3_master_out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as tick0
xntick3_mh tick3_master_hold tick2_qb tick3_master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick3_mh tick3_master_hold tick3_clockb tick3_master vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xntick3_sl tick3_master_out tick2_qb tick3_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick3_sl tick3_master_out tick3_clockb tick3_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xptick3_s tick3_q tick3_slave vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xntick3_s tick3_q tick3_slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick3_qb tick3_qb tick3_q vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0
xntick3_qb tick3_qb tick3_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xntick3_sh tick3_qb tick3_clockb tick3_slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as tick0
xptick3_sh tick3_qb tick2_qb tick3_slave vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as tick0

* OUTPUTS
xpout0 q0 count0_qb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ sequencer input and 100 um of wire
xnout0 q0 count0_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter
xpout1 q1 count1_qb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as q0
xnout1 q1 count1_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter
xpout2 q2 count2_qb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as q0
xnout2 q2 count2_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter
xpout3 q3 count3_qb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as q0
xnout3 q3 count3_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter
xpouttick tick tick3_qb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as q0
xnouttick tick tick3_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter

* WIRE LOADS
cw_clearb clearb vss 8f $ 40 um
cw_enb enb vss 0.6f $ 3 um
cw_count0_d count0_d vss 0.4f $ 2 um
cw_count0_clockb count0_clockb vss 0.6f $ 3 um
cw_count0_master count0_master vss 0.6f $ 3 um
cw_count0_master_out count0_master_out vss 0.8f $ 4 um
cw_count0_master_hold count0_master_hold vss 0.4f $ 2 um
cw_count0_slave count0_slave vss 0.6f $ 3 um
cw_count0_q count0_q vss 0.8f $ 4 um
cw_count0_qb count0_qb vss 1.2f $ 6 um
cw_count0_master_stack count0_master_stack vss 0.2f $ 1 um
cw_count0_slave_stack count0_slave_stack vss 0.2f $ 1 um
cw_count1_clockb count1_clockb vss 0.6f $ 3 um
cw_count1_master count1_master vss 0.6f $ 3 um
cw_count1_master_out count1_master_out vss 0.8f $ 4 um
cw_count1_master_hold count1_master_hold vss 0.4f $ 2 um
cw_count1_slave count1_slave vss 0.6f $ 3 um
cw_count1_q count1_q vss 0.8f $ 4 um
cw_count1_qb count1_qb vss 1.2f $ 6 um
cw_count1_master_stack count1_master_stack vss 0.2f $ 1 um
cw_count1_slave_stack count1_slave_stack vss 0.2f $ 1 um
cw_count2_clockb count2_clockb vss 0.6f $ 3 um
cw_count2_master count2_master vss 0.6f $ 3 um
cw_count2_master_out count2_master_out vss 0.8f $ 4 um
cw_count2_master_hold count2_master_hold vss 0.4f $ 2 um
cw_count2_slave count2_slave vss 0.6f $ 3 um
cw_count2_q count2_q vss 0.8f $ 4 um
cw_count2_qb count2_qb vss 1.2f $ 6 um
cw_count2_master_stack count2_master_stack vss 0.2f $ 1 um
cw_count2_slave_stack count2_slave_stack vss 0.2f $ 1 um
cw_count3_clockb count3_clockb vss 0.6f $ 3 um
cw_count3_master count3_master vss 0.6f $ 3 um
cw_count3_master_out count3_master_out vss 0.8f $ 4 um
cw_count3_master_hold count3_master_hold vss 0.4f $ 2 um
cw_count3_slave count3_slave vss 0.6f $ 3 um
cw_count3_q count3_q vss 0.8f $ 4 um
cw_count3_qb count3_qb vss 1.2f $ 6 um
cw_count3_master_stack count3_master_stack vss 0.2f $ 1 um
cw_count3_slave_stack count3_slave_stack vss 0.2f $ 1 um
cw_tick0_clockb tick0_clockb vss 0.6f $ 3 um
cw_tick0_master tick0_master vss 0.6f $ 3 um
cw_tick0_master_out tick0_master_out vss 0.8f $ 4 um
cw_tick0_master_hold tick0_master_hold vss 0.4f $ 2 um
cw_tick0_slave tick0_slave vss 0.6f $ 3 um
cw_tick0_q tick0_q vss 0.8f $ 4 um
cw_tick0_qb tick0_qb vss 1.2f $ 6 um
cw_tick1_clockb tick1_clockb vss 0.6f $ 3 um
cw_tick1_master tick1_master vss 0.6f $ 3 um
cw_tick1_master_out tick1_master_out vss 0.8f $ 4 um
cw_tick1_master_hold tick1_master_hold vss 0.4f $ 2 um
cw_tick1_slave tick1_slave vss 0.6f $ 3 um
cw_tick1_q tick1_q vss 0.8f $ 4 um
cw_tick1_qb tick1_qb vss 1.2f $ 6 um
cw_tick2_clockb tick2_clockb vss 0.6f $ 3 um
cw_tick2_master tick2_master vss 0.6f $ 3 um
cw_tick2_master_out tick2_master_out vss 0.8f $ 4 um
cw_tick2_master_hold tick2_master_hold vss 0.4f $ 2 um
cw_tick2_slave tick2_slave vss 0.6f $ 3 um
cw_tick2_q tick2_q vss 0.8f $ 4 um
cw_tick2_qb tick2_qb vss 1.2f $ 6 um
cw_tick3_clockb tick3_clockb vss 0.6f $ 3 um
cw_tick3_master tick3_master vss 0.6f $ 3 um
cw_tick3_master_out tick3_master_out vss 0.8f $ 4 um
cw_tick3_master_hold tick3_master_hold vss 0.4f $ 2 um
cw_tick3_slave tick3_slave vss 0.6f $ 3 um
cw_tick3_q tick3_q vss 0.8f $ 4 um
cw_tick3_qb tick3_qb vss 1.2f $ 6 um
cw_q0 q0 vss 20f $ 100 um
cw_q1 q1 vss 20f $ 100 um
cw_q2 q2 vss 20f $ 100 um
cw_q3 q3 vss 20f $ 100 um
cw_tick tick vss 20f $ 100 um
.ends prescaler
