* the cells of the stress case

.subckt stage a y vdd
XN y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; pull-down
xp y a vdd vdd sky130_fd_pr__pfet_01v8
* a comment between a line and its continuation
+ w=2 l=0.15
xc y mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
rbleed mid 0 1meg
.ends

.subckt top in out vdd hv
x1 in n1 vdd stage
X2 n1 out vdd stage
xhv hv gnd gate gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 $ high-voltage switch
xr n1 out 0 sky130_fd_pr__res_high_po_0p35 l = 10
xlvt d4 g4 s4 b4 sky130_fd_pr__pfet_01v8_lvt params: w=1 l=0.35
.ends
