.subckt filter vctrl vss

* zero resistor
xrz vctrl z vss sky130_fd_pr__res_high_po w=0.69 l=19.7 ; 9.8 kohm with heads, with r_v sets 3.3 to 4.8 mhz of bandwidth at every n and corner

* integrating capacitor
xcz z vss sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 m=16 ; 25 pf, zero near f_u/5; smaller keeps the settling at ss near the formula

* ripple capacitor
xci vctrl vss sky130_fd_pr__cap_mim_m3_1 w=13.45 l=13.45 ; 0.37 pf, pole near 17 f_u, peaking at most 1.35 db

cw_z z vss 10f ; wire load estimate
.ends filter
