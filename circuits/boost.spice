.subckt boost vdd vss en clk vboost

* clock gate, both phases
xgn1 ga clk gm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the reference buffer
xgn2 gm en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp1 ga clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2 ga en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan pa ga vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xap pa ga vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn pb pa vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp pb pa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* plate drivers
xdan da pa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 5 v devices: the switches' kick through the flying capacitor lifts the plate 0.15 v over vdd at ff
xdap da pa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xdbn db pb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdbp db pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* flying capacitors
xca ta da sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pf, 150 ua/v of output conductance at 75 mhz
xcb tb db sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* cross-coupled switches, 5 v devices: the top plates swing from vdd to twice vdd
xna ta tb vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb tb ta vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa ta tb vboost vboost sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb tb ta vboost vboost sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reservoir
xcr vboost vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=10 ; 20 pf, under 5 mv of ripple at 25 ua

* wire load estimates
cw_ta ta vss 5f
cw_tb tb vss 5f
cw_da da vss 3f
cw_db db vss 3f
.ends boost
