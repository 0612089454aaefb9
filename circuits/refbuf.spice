.subckt refbuf vdd vss in out

xin_n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; light load on the pad net
xin_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; light load on the pad net
xout_n out mid vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; drives the pfd clock and its route
xout_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 ; drives the pfd clock and its route

cw_mid mid vss 1f ; wire load estimate
.ends refbuf
