.subckt vtoi vdd vss vctrl tail_nbias ring_pbias ring_nbias itune

* vctrl amplifier
xtn tn tail_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 ; 20 ua tail, closed loop above 100 mhz at every corner
xn1 dn x tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt and weak inversion, so the pair still works at vctrl = 0.45 v
xn2 ga vctrl tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to xn1
xlp1 dn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt load keeps dn high, so the pair works up to 1.5 v
xlp2 ga dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xlp1

* vctrl across r_v
xpa x ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 ; lvt, so ga stays above the pair's floor at 360 ua
xrv x vss vss sky130_fd_pr__res_high_po w=1.41 l=17.03 ; r_v = 4.2 kohm

* offset current i_x from a supply divider
* i_x/g_vi is 0.3 v rather than 0.68 v: the ring's frequency goes as about
* i^0.7, and 0.3 v gives each band its 1.8 to 1 span over 0.45 to 1.35 v
xrd1 vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 81 kohm, 11 ua
xrd2 vref vss vss sky130_fd_pr__res_high_po w=0.35 l=80 ; matched to xrd1
xtb tb tail_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 ua, static loop
xb1 db y tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, margin at vref = 0.85 v
xb2 gb vref tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xb1
xlb1 db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xlp1
xlb2 gb db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xlb1
xcb gb vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 130 ff, keeps the static loop well damped
xpb y gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 ; same unit as xpa
xrx1 y y1 vss sky130_fd_pr__res_high_po w=1.41 l=17.03 ; three r_v units, i_x = vdd/2 / 3 r_v
xrx2 y1 y2 vss sky130_fd_pr__res_high_po w=1.41 l=17.03 ; r_v unit
xrx3 y2 vss vss sky130_fd_pr__res_high_po w=1.41 l=17.03 ; r_v unit

* ring bias, 3/8 of i_ring
xpac ring_nbias ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 ; 3 of xpa's 8
xpbc ring_nbias gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 ; 3 of xpb's 8
xdn ring_nbias ring_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit of the ring's starving nmos
xnc ring_pbias ring_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to xdn
xdp ring_pbias ring_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of the ring's starving pmos, pole near 100 mhz at ff and 0.45 v

* pump tuning current, i_ring/8
xpat itune ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 of xpa's 8, saturated down to itune = 1.5 v
xpbt itune gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 of xpb's 8

* wire loads
cw_tn tn vss 1f ; wire load estimate
cw_dn dn vss 1f ; wire load estimate
cw_ga ga vss 5f ; wire load estimate
cw_x x vss 3f ; wire load estimate
cw_vref vref vss 1f ; wire load estimate
cw_tb tb vss 1f ; wire load estimate
cw_db db vss 1f ; wire load estimate
cw_gb gb vss 5f ; wire load estimate
cw_y y vss 2f ; wire load estimate
cw_y1 y1 vss 1f ; wire load estimate
cw_y2 y2 vss 1f ; wire load estimate
.ends vtoi
