.subckt divider vdd vss in rn m0 m1 m2 out

xhalf vdd vss in half tspc2
xcount vdd vss half rn m0 m1 m2 out counter
cw_half half vss 10f ; wire load estimate, counter clock spine

.ends divider
