.subckt div23 in modin p out modout vdd vss

* STATE FLIP-FLOP
* TSPC flop with the swallow logic in its first stage, which sets q to not(q or modout and p) on each rising edge of in
xpq1 q_stack1 q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ three PMOS in series, settles in half of a 700 MHz cycle
xpq2 q_stack2 modout q_stack1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ same stack
xpq3 q_stack2 p q_stack1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ same stack
xpq4 q_stage1 in q_stack2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ clock device next to the node against charge sharing
xnq1 q_stage1 q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ single device to ground
xnq2 q_stage1 modout q_stack3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ two in series
xnq3 q_stack3 p vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ same stack
xpq5 q_stage2 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge while in is low
xnq4 q_stage2 q_stage1 q_stack4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ evaluate within a quarter cycle
xnq5 q_stack4 in vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ same stack
xpq6 q q_stage2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives five gates and the buffer
xnq6 q in q_stack5 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ two in series
xnq7 q_stack5 q_stage2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ same stack

* MODE FLIP-FLOP
* clocked NAND in the first stage, so this flop holds modout inverted
xpm1 m_stack1 modin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ parallel pair, two in series with the clock device
xpm2 m_stack1 q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ same pair
xpm3 m_stage1 in m_stack1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ clock device
xnm1 m_stage1 modin m_stack2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ two in series
xnm2 m_stack2 q vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ same stack
xpm4 m_stage2 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as the state flop
xnm3 m_stage2 m_stage1 m_stack3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as the state flop
xnm4 m_stack3 in vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as the state flop
xpm5 modoutb m_stage2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as the state flop
xnm5 modoutb in m_stack4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as the state flop
xnm6 m_stack4 m_stage2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as the state flop

* MODE OUTPUT
xpm6 modout modoutb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ four gates here and in the previous cell
xnm7 modout modoutb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ same inverter

* CLOCK OUTPUT
xpo1 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ small, keeps the load off the dynamic node
xno1 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter
xpo2 out qb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ FO4 into eight clock gates, 77.6 ps at 1.2 V (tables/inverter_delay.csv)
xno2 out qb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ same inverter

* WIRE LOADS
cw_q_stack1 q_stack1 vss 0.2f $ 1 um
cw_q_stack2 q_stack2 vss 0.2f $ 1 um
cw_q_stack3 q_stack3 vss 0.2f $ 1 um
cw_q_stack4 q_stack4 vss 0.2f $ 1 um
cw_q_stack5 q_stack5 vss 0.2f $ 1 um
cw_q_stage1 q_stage1 vss 0.8f $ 4 um
cw_q_stage2 q_stage2 vss 0.8f $ 4 um
cw_q q vss 1.6f $ 8 um
cw_m_stack1 m_stack1 vss 0.2f $ 1 um
cw_m_stack2 m_stack2 vss 0.2f $ 1 um
cw_m_stack3 m_stack3 vss 0.2f $ 1 um
cw_m_stack4 m_stack4 vss 0.2f $ 1 um
cw_m_stage1 m_stage1 vss 0.8f $ 4 um
cw_m_stage2 m_stage2 vss 0.8f $ 4 um
cw_modoutb modoutb vss 0.8f $ 4 um
cw_modout modout vss 4f $ 20 um, back to the previous cell
cw_qb qb vss 0.4f $ 2 um
cw_out out vss 4f $ 20 um, on to the next cell
.ends div23
