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

* ring bias
* the nmos and pmos references get separate paths from ga and gb, so the flicker
* of one reference is not copied into the other half of the ring; ga carries four
* copy units, as many as the amplifier's loop allows at vctrl = 0.45 v
xpac nfold ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 ; 2 of xpa's 8
xpbc nfold gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 ; 2 of xpb's 8
xnr nfold nfold vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 ; lvt for a quarter of the flicker, w/l holds nfold near ring_nbias
xnm psource nfold vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=12 ; 6 x xnr, gain here keeps psource fast
xpr psource psource vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12 ; l = 1 halves the drain-voltage error against xpn
xpn ring_nbias psource vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=1 ad=2.204 as=2.204 pd=15.78 ps=15.78 m=28 ; 7/3 x xpr less 5 %, so the extracted ring reaches 1200 mhz in band 0 at mid-rail within the search's 15 % at ss and -40 c
xdn ring_nbias ring_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 ; 8 units of the ring's starving nmos at its current density
xpad nsink ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 ; 2 of xpa's 8
xpbd nsink gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 ; 2 of xpb's 8
xdr nsink nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.75 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 m=2 ; lvt for low flicker, wide for a low vdsat in xnc
xnc ring_pbias nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=1.99 l=0.75 ad=0.5771 as=0.5771 pd=4.56 ps=4.56 m=7 ; 3.1 x xdr, the pmos current in step with xpn's, near the edge of saturation above vctrl = 1.35 v
xdp ring_pbias ring_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 ; 2 units of the ring's starving pmos at its current density

* pump tuning current, i_ring/8
xpat itune ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.33 l=0.5 ad=2.706 as=2.706 pd=19.24 ps=19.24 ; 7/48 of xpa, an eighth of the ring current, saturated down to itune = 1.5 v
xpbt itune gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.33 l=0.5 ad=2.706 as=2.706 pd=19.24 ps=19.24 ; 7/48 of xpb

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
cw_nfold nfold vss 3f ; wire load estimate
cw_psource psource vss 6f ; wire load estimate, across the xpr and xpn array
cw_nsink nsink vss 3f ; wire load estimate
.ends vtoi
