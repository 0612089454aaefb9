.subckt pfd vdd vss ref fb en up upb dn dnb

* state flops
xup vdd vss vdd ref rst_n qup dffr
xdn vdd vss vdd fb rst_n qdn dffr

* both set
xboth_p1 both_n qup vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum nand
xboth_p2 both_n qdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum nand
xboth_n1 both_n qup both_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacked pair
xboth_n2 both_x qdn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacked pair

* reset delay and enable
xboth_i both both_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; sole added delay, the flops' own reset path sets the rest; twice minimum keeps the overlap under 500 ps at ss and -40 c
xboth_j both both_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; twice xboth_i
xdis_n dis en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static
xdis_p dis en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static
xrst_p1 rst_n both rst_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacked, releases the reset
xrst_p2 rst_x dis vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacked, releases the reset
xrst_n1 rst_n both vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; pulls both flops' reset down
xrst_n2 rst_n dis vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static hold

* up pair, inverter pair against pass gate and inverter
xua_n upi qup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light first stage
xua_p upi qup vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; light first stage
xub_n up upi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the pump switch and route
xub_p up upi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the pump switch and route
xuc_n upt vdd qup vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay matches xua
xuc_p upt vss qup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay matches xua
xud_n upb upt vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches xub
xud_p upb upt vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches xub

* down pair
xda_n dni qdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xua
xda_p dni qdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches xua
xdb_n dn dni vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches xub
xdb_p dn dni vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches xub
xdc_n dnt vdd qdn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xuc
xdc_p dnt vss qdn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xuc
xdd_n dnb dnt vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches xud
xdd_p dnb dnt vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches xud

cw_qup qup vss 2f ; wire load estimate
cw_qdn qdn vss 2f ; wire load estimate
cw_both_n both_n vss 1f ; wire load estimate
cw_both_x both_x vss 0.5f ; wire load estimate
cw_both both vss 1f ; wire load estimate
cw_dis dis vss 1f ; wire load estimate
cw_rst_x rst_x vss 0.5f ; wire load estimate
cw_rst_n rst_n vss 3f ; wire load estimate
cw_upi upi vss 1f ; wire load estimate
cw_upt upt vss 1f ; wire load estimate
cw_dni dni vss 1f ; wire load estimate
cw_dnt dnt vss 1f ; wire load estimate
.ends pfd
