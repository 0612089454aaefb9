.subckt ldo vdd vss en vref_in vreg

* enable
xie enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice xie

* reference filter
xrf vref_in vrf vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 ; about 170 kohm
xcf vrf vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.4 pf, tau near 70 ns, so the reference settles well inside the bias phase

* bias, 5 ua from the filtered reference
xbf pb vrf bs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; follower, vgs near 0.6 v at 5 ua
xrb bs vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 ; about 70 kohm, 5 ua from the follower's 0.6 v
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pmos unit
xpbn nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copies 5 ua into nb
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nmos unit

* shut-down
xob pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shut-down switches, minimum size
xon nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xond nd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xog gate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the pass device off

* feedback divider, vreg = 9/8 vref
xrd1 vreg fb vss sky130_fd_pr__res_high_po w=1 l=50 ; unit of about 18 kohm; vreg is set by this one ratio, one unit above fb and eight below
xrd2 fb d2 vss sky130_fd_pr__res_high_po w=1 l=50
xrd3 d2 d3 vss sky130_fd_pr__res_high_po w=1 l=50
xrd4 d3 d4 vss sky130_fd_pr__res_high_po w=1 l=50
xrd5 d4 d5 vss sky130_fd_pr__res_high_po w=1 l=50
xrd6 d5 d6 vss sky130_fd_pr__res_high_po w=1 l=50
xrd7 d6 d7 vss sky130_fd_pr__res_high_po w=1 l=50
xrd8 d7 d8 vss sky130_fd_pr__res_high_po w=1 l=50
xrd9 d8 vss vss sky130_fd_pr__res_high_po w=1 l=50

* loop-gain probe
vbreak fb fbin 0

* integrator, sets the dc level through the fast loop's reference
xti ti nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 ; 20 ua, slews ci at 1 v/us
xi1 di vrf ti vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long, for the integrator's gain
xi2 vi fbin ti vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xi1
xli1 di di vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 ; lvt, wide and long: vi follows vdd, so the gain sets the rejection at dc
xli2 vi di vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 ; matched to xli1
xci vi vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 m=2 ; 20 pf, zero near 1 mhz
xoi vi enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds vi low while disabled
xpe pu enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; start-up pull-up, only while enabled
xpu vi fbin pu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts vi until fb nears vdd less a threshold, so start-up does not wait for the integrator's slew

* fast loop, currents through mirrors so that every node is low impedance
xtf tf nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 ; 20 ua tail
xf1 pl vi tf vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 ; input pair
xf2 pr fbin tf vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 ; matched to xf1
xlf1 pl pl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 ; lvt diode load, keeps the pair saturated at 1.71 v
xlf2 pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 ; matched to xlf1
xmp nd pl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24 ; k = 12
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 ; nmos units at 15 ua each when loaded
xsk gate nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=60 ; m = 15, 0.9 ma at the heaviest load

* pass device, a mirror of the gate diode
xgd gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40 ; n = 10, keeps the gate pole above the loop's crossover
xpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=400 ; 9 ma at ss with 0.3 v across it

* decoupling
xco vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=250 ; 460 pf, carries the ring's edge currents
.ends ldo
