* two-finger inverter as Magic writes it, with one finger drawn mirrored
.subckt inv a y vdd vss
X0 y a vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=1.8u w=1u l=0.13u pre_layout=0
X2 y a vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X3 y a vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=1u l=0.13u pre_layout=0
C0 y vss 1.5e-15
.ends inv
