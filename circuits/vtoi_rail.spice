.subckt vtoi_rail vdd vreg vss vctrl vref_filt tail_nbias ring_pbias ring_nbias itune

* vctrl amplifier
xta ta tail_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 ; 20 ua; more tail puts the loop's crossover into the pole at x above vctrl = 0.9 v
xa1 da x ta vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; lvt in weak inversion, so the pair holds some tail current at vctrl = 0.45 v; wider loads x and lowers its pole
xa2 ga vctrl ta vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matched to xa1
xla1 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; small, so the mirror's pole at da stays well above the loop's crossover
xla2 ga da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matched to xla1

* vctrl across r_v
* xca's gate comes from the drain matching amplifier, which holds sa at a replica copy's drain, so
* xpa keeps the copies' source-drain voltage even where xca is in triode at vctrl = 1.35 v and
* vdd = 1.71 v
xpa sa ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=32 m=32 ; copy unit of the ring bias; lvt keeps ga above the pair's floor at 1.35 v
xca x match_gate sa vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78 mult=32 m=32 ; lvt and wide, so its gate stays above the amplifier's tail at 1.35 v, ss and -40 c
xrv x vss vss sky130_fd_pr__res_high_po w=1.41 l=21.29 ; r_v = 5.25 kohm, set with the ring's current for the band plan

* drain matching
xmt match_tail tail_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16 ; 160 ua, for gain at 10 mhz against xca's gate
xm1 match_gate sa match_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16 ; regular vt puts the tail low enough for xca's gate
xm2 match_mirror replica match_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16 ; matched to xm1
xml1 match_mirror match_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8 ; lvt leaves xm2 saturated at ss and -40 c
xml2 match_gate match_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8 ; matched to xml1
xcm match_gate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pf, damps the matching loop at 1.35 v and ss, where it rings near 90 mhz without it

* replica copy
* its cascode sits on cascode_bias, which follows vdd, while the copies' cascodes follow sa at
* 10 mhz. the amplifier then steers sa after vdd and the copies track sa wherever it goes
xpr replica ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 ; a sixteenth of xpa
xcr replica_drain cascode_bias replica vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; xcna's current density
xrd replica_drain replica_drain vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sinks the replica's current, under 20 ua, low enough to keep xcr saturated

* offset current i_x from vref_filt
xtb tb tail_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 ua: the string's 56 kohm puts a pole at xb near 60 mhz, so this loop must cross well under it
xb1 db xb tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; inputs at 1.23 v, lvt leaves the tail saturated
xb2 gb vref_filt tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xb1; a gate, so vref_filt carries no current
xlb1 db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb2 gb db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xlb1
xcbg gb vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36 ; 2.6 pf to vdd: the static loop's dominant pole, and gb follows vdd at 10 mhz
xpb sb gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8 ; xpa's unit at low density, saturated in the 0.48 v above 1.23 v
xcb xb vcas sb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4 ; l = 0.5 for output resistance at 22 ua; on the shared vcas it stays saturated in the 0.48 v above xb
xrx1 xb xb1 vss sky130_fd_pr__res_high_po w=1.41 l=21.29 ; 40/3 r_v units, i_x = 0.075 vref_filt / r_v
xrx2 xb1 xb2 vss sky130_fd_pr__res_high_po w=1.41 l=21.29
xrx3 xb2 xb3 vss sky130_fd_pr__res_high_po w=1.41 l=21.29
xrx4 xb3 xb4 vss sky130_fd_pr__res_high_po w=1.41 l=21.29
xrx5 xb4 xb5 vss sky130_fd_pr__res_high_po w=1.41 l=21.29
xrx6 xb5 xb6 vss sky130_fd_pr__res_high_po w=1.41 l=21.29
xrx7 xb6 xb7 vss sky130_fd_pr__res_high_po w=1.41 l=21.29
xrx8 xb7 xb8 vss sky130_fd_pr__res_high_po w=1.41 l=21.29
xrx9 xb8 xb9 vss sky130_fd_pr__res_high_po w=1.41 l=21.29
xrx10 xb9 xb10 vss sky130_fd_pr__res_high_po w=1.41 l=21.29
xrx11 xb10 xb11 vss sky130_fd_pr__res_high_po w=1.41 l=21.29
xrx12 xb11 xb12 vss sky130_fd_pr__res_high_po w=1.41 l=21.29
xrx13 xb12 xb13 vss sky130_fd_pr__res_high_po w=1.41 l=21.29
xrx14 xb13 vss vss sky130_fd_pr__res_high_po w=1.41 l=21.29 ; three units in parallel make the last third
xrx15 xb13 vss vss sky130_fd_pr__res_high_po w=1.41 l=21.29
xrx16 xb13 vss vss sky130_fd_pr__res_high_po w=1.41 l=21.29

* cascode bias
* the diode runs on a copy of i_x rather than tail_nbias, whose own supply pushing would move
* vcas against vdd
xpq mq gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8 ; copy of xpb, 22 ua
xcq1 qd vcas mq vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4 ; as xcb
xqd qd qd vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; long, so vcas's sink has little drain conductance, and wide for its vdsat under vcas at ss and -40 c
xqn cascode_bias qd vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; matched to xqd
xq cascode_bias cascode_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sets the copies' vsd near xpa's vdsat at 1.35 v and ss
* vcas rides on sa above about 0.6 mhz, so the copies' drains follow xpa's drain at 10 mhz,
* where the amplifier is too slow with xca in triode
xrq cascode_bias vcas vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 81 kohm, carries no current, so vcas keeps the diode's level
xcq vcas sa sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pf to sa, against the cascodes' overlap to the outputs
xcqb cascode_bias vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pf, holds the replica's cascode to vdd at 10 mhz

* nmos ring bias: one copy into the ring's unit
xpna mn ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.03 l=0.5 ad=2.329 as=2.329 pd=16.64 ps=16.64 mult=44 m=44 ; 1.38 x xpa
xcna ring_nbias vcas mn vdd sky130_fd_pr__pfet_01v8 w=5.62 l=0.35 ad=1.63 as=1.63 pd=11.82 ps=11.82 mult=22 m=22 ; 1.38 x xca
xpnb mnb gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.03 l=0.5 ad=2.329 as=2.329 pd=16.64 ps=16.64 mult=11 m=11 ; 1.38 x xpb
xcnb ring_nbias vcas mnb vdd sky130_fd_pr__pfet_01v8 w=7.36 l=0.5 ad=2.134 as=2.134 pd=15.3 ps=15.3 mult=6 m=6 ; 1.38 x xcb
xdn ring_nbias ring_nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=2 m=2 ; 2 units of the ring's starving nmos

* pmos ring bias: a copy into an nmos mirror that sinks xdp on vreg
xppa mp ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.79 l=0.5 ad=2.259 as=2.259 pd=16.16 ps=16.16 mult=14 m=14 ; a quarter of i_p; 1.2 % under 0.431 x xpa, which centres i_p / i_tot at vctrl = 0.9 v
xcpa nsink vcas mp vdd sky130_fd_pr__pfet_01v8 w=5.52 l=0.35 ad=1.601 as=1.601 pd=11.62 ps=11.62 mult=7 m=7 ; 0.431 x xca
xppb mpb gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.09 l=0.5 ad=2.636 as=2.636 pd=18.76 ps=18.76 mult=3 m=3 ; as xppa, of xpb
xcpb nsink vcas mpb vdd sky130_fd_pr__pfet_01v8 w=6.9 l=0.5 ad=2.001 as=2.001 pd=14.38 ps=14.38 mult=2 m=2 ; 0.431 x xcb
xns nsink nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4 ; lvt and l = 1 for low flicker
xnk ring_pbias nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=16 m=16 ; 4 x xns; 0.3 v of vdsat margin under xdp at vreg = 1.42 v
xdp ring_pbias ring_pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=2 m=2 ; 2 units of the ring's starving pmos

* pump tuning current
xpta mt ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.47 l=0.5 ad=2.166 as=2.166 pd=15.52 ps=15.52 mult=5 m=5 ; 0.146 x xpa
xcta itune vcas mt vdd sky130_fd_pr__pfet_01v8 w=6.54 l=0.35 ad=1.897 as=1.897 pd=13.66 ps=13.66 mult=2 m=2 ; 0.146 x xca
xptb mtb gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.34 l=0.5 ad=2.709 as=2.709 pd=19.26 ps=19.26 ; 0.146 x xpb
xctb itune vcas mtb vdd sky130_fd_pr__pfet_01v8 w=4.67 l=0.5 ad=1.354 as=1.354 pd=9.92 ps=9.92 ; 0.146 x xcb

* wire loads
cw_ta ta vss 1f ; wire load estimate
cw_da da vss 1f ; wire load estimate
cw_ga ga vdd 8f ; wire load estimate, across xpa and its copies, to the vdd shield over the run
cw_sa sa vss 3f ; wire load estimate
cw_x x vss 3f ; wire load estimate
cw_match_tail match_tail vss 1f ; wire load estimate
cw_match_mirror match_mirror vss 1f ; wire load estimate
cw_match_gate match_gate vss 3f ; wire load estimate, across xca
cw_replica replica vss 1f ; wire load estimate
cw_replica_drain replica_drain vss 1f ; wire load estimate
cw_tb tb vss 1f ; wire load estimate
cw_db db vss 1f ; wire load estimate
cw_gb gb vss 4f ; wire load estimate
cw_sb sb vss 1f ; wire load estimate
cw_xb xb vss 2f ; wire load estimate
cw_mq mq vss 1f ; wire load estimate
cw_qd qd vss 1f ; wire load estimate
cw_cascode_bias cascode_bias vss 1f ; wire load estimate
cw_vcas vcas vss 6f ; wire load estimate, across every cascode
cw_mn mn vss 4f ; wire load estimate
cw_mnb mnb vss 1f ; wire load estimate
cw_mp mp vss 2f ; wire load estimate
cw_mpb mpb vss 1f ; wire load estimate
cw_nsink nsink vss 3f ; wire load estimate
cw_mt mt vss 1f ; wire load estimate
cw_mtb mtb vss 1f ; wire load estimate
.ends vtoi_rail
