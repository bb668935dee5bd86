.subckt outer a vss
xinner a vss inner
.ends outer
.subckt inner a vss
xouter a vss outer
.ends inner
