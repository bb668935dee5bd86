.subckt unsized a vss
xc a vss cap_cmim w=10u
.ends unsized
