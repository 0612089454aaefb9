.subckt bias vdd vss en tail_nbias tail_pbias vmid

* enable
xie enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice xie

* beta multiplier, 20 ua a branch
xm1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 ; two tail units at 20 ua
xm2 pg n1 ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 ; k = 4
xrs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=19 ; 4.6 kohm sets 20 ua at tt
xm3 n1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 ; two tail_pbias units
xm4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 ; matched to xm3

* start-up, pulls the pmos gates down until n1 rises
xsp st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, well under 1 ua
xsn st n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; outruns xsp once n1 nears its working level
xsd st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds start-up off while disabled
xsi pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a few ua into the core

* shut-down
xon1 n1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shut-down switches, minimum size
xop1 pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon2 tail_nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop2 tail_pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, 10 ua each
xm5 tail_nbias pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one unit, 10 ua
xm6 tail_nbias tail_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reference unit for nmos tails
xm7 tail_pbias n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit, 10 ua
xm8 tail_pbias tail_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; reference unit for pmos tails

* mid-rail divider
xrm1 vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 81 kohm, 11 ua
xrm2 vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=80 ; matched to xrm1

* wire loads
cw_enb enb vss 1f ; wire load estimate
cw_n1 n1 vss 2f ; wire load estimate
cw_pg pg vss 2f ; wire load estimate
cw_ns ns vss 1f ; wire load estimate
cw_st st vss 1f ; wire load estimate
.ends bias
