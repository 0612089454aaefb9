.subckt filter vctrl vss

* zero resistor
xrz vctrl z vss sky130_fd_pr__res_high_po w=0.69 l=15.65 ; 7.9 kohm with heads

* integrating capacitor
xcz z vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16 ; 29 pf

* ripple capacitor
xci vctrl vss sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85 ; 0.45 pf

cw_z z vss 10f ; wire load estimate
.ends filter
