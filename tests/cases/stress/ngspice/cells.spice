* the cells of the stress check's ngspice case, named as Magic names them
.subckt inner a y vdd
X0 y a n#1 gnd sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
R1 n#1 gnd 1k
X1 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
.ends
.subckt outer in out vdd hv
XA in Mid vdd inner
xb Mid out vdd inner
xhv hv Mid 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xc Mid 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
