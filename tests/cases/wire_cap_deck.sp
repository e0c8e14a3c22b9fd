wire_cap test deck
cload out 0 10f
.subckt cell a b vgnd
c1 a vgnd 7.4f
C2 a b 1.5e-15
xinner a b vgnd inner
.ends
.subckt inner a b vgnd
cw_a a vgnd 2
.ends
.end
