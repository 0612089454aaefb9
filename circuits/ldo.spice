.subckt ldo vdd vss en vboost vref_in vref_filt vreg

* enable
xie enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice xie

* reference filter
xrf vref_in vref_filt vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.3 ; about 30 kohm
xcf vref_filt vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 m=3 ; 30 pf, a corner near 170 khz, under the bandgap's own ripple above 300 khz

* bias, 5 ua from the filtered reference
xbf pb vref_in bs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; follower, vgs near 0.6 v at 5 ua; on the raw reference, so that the filter's buffer has its bias at start-up
xrb bs vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 ; about 70 kohm
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long bias devices, so that vdd does not move the currents
xpbn nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; short unit for the tails, whose drains vdd does not move; little gate area, so the bias rises fast
xpbl nl pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnl nl nl vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long unit for the sources whose drains follow vdd
xpsd ps ps vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long unit of the folding sources
xpsn ps nl vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* shut-down
xob pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shut-down switches, minimum size
xon nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonl nl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xog gate enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the follower off; 5 v, since the gate can rise to vboost

* feedback divider, vreg = 20/17 of the reference; the kick's tap sits half a unit above fb
xrd1 vreg d1 vss sky130_fd_pr__res_high_po w=1 l=25 ; unit of about 9 kohm
xrd2 d1 d2 vss sky130_fd_pr__res_high_po w=1 l=25
xrd3 d2 fk vss sky130_fd_pr__res_high_po w=1 l=12.5 ; half a unit
xrd4 fk fb vss sky130_fd_pr__res_high_po w=1 l=12.5 ; half a unit, so the kick stops 3 % under vreg and the follower's lag does not carry vreg over
xrd5 fb e1 vss sky130_fd_pr__res_high_po w=1 l=25
xrd6 e1 e2 vss sky130_fd_pr__res_high_po w=1 l=25
xrd7 e2 e3 vss sky130_fd_pr__res_high_po w=1 l=25
xrd8 e3 e4 vss sky130_fd_pr__res_high_po w=1 l=25
xrd9 e4 e5 vss sky130_fd_pr__res_high_po w=1 l=25
xrd10 e5 e6 vss sky130_fd_pr__res_high_po w=1 l=25
xrd11 e6 e7 vss sky130_fd_pr__res_high_po w=1 l=25
xrd12 e7 e8 vss sky130_fd_pr__res_high_po w=1 l=25
xrd13 e8 e9 vss sky130_fd_pr__res_high_po w=1 l=25
xrd14 e9 e10 vss sky130_fd_pr__res_high_po w=1 l=25
xrd15 e10 e11 vss sky130_fd_pr__res_high_po w=1 l=25
xrd16 e11 e12 vss sky130_fd_pr__res_high_po w=1 l=25
xrd17 e12 e13 vss sky130_fd_pr__res_high_po w=1 l=25
xrd18 e13 e14 vss sky130_fd_pr__res_high_po w=1 l=25
xrd19 e14 e15 vss sky130_fd_pr__res_high_po w=1 l=25
xrd20 e15 e16 vss sky130_fd_pr__res_high_po w=1 l=25
xrd21 e16 vss vss sky130_fd_pr__res_high_po w=1 l=25

* loop-gain probe
vbreak fb fbin 0

* error amplifier, folded onto the gate
xta ta nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=60 ; 300 ua tail
xa1 fa vref_filt ta vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30 ; input pair, wide for weak inversion
xa2 fo fbin ta vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30 ; matched to xa1
xsa fa ps vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=24 ; 120 ua: half the tail less the pull-up, plus what xgr draws, so that the pair balances in regulation
xso fo ps vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=24
xca vdd vcas fa vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 ; keeps the two folds alike
xco gate vcas fo vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 ; 5 v cascode, the pair never sees the gate

* pull-up from vboost, 5 v devices
xud ud ud vboost vboost sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 ua unit, wide for a low saturation voltage under xupc
xucn ud d1 uc vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps vboost off the 1.8 v sink; its gate on a divider tap, since on vdd it let vboost move the pull-up
xus uc nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half a bias unit
xup up ud vboost vboost sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 ; 40 ua into the gate
xupc gate e6 up up sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; gate on a divider tap near 0.8 v, so xup keeps 0.3 v at ss, and off if vboost falls under the gate
xuv vcas ud vboost vboost sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 ua for the cascode bias
xcd vcas vcas cs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; an eighth of xco at an eighth of its current
xcs cs vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=70 ; about 400 kohm, the folds near 1 v

* gate capacitance, 5 v oxide under the mim of vreg, and a defined conductance
xcg vss gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=320 ; 360 pf, fifty times the follower's gate-drain overlap
xgr gate vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=26 ; about 150 kohm: without it the cascodes and the leakages left the gate a net negative conductance, and the open loop a dc gain of -57 db

* start-up kick: once the timer ends, pulls the gate up from vdd until fk passes the reference
xkt kt nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 ; 40 ua, so that the kick stops within a few ns of the threshold
xk1 kd vref_filt kt vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; l = 1 and lvt loads: with short devices, or loads that left the pair in triode, the comparator stopped the kick 40 to 110 mV early
xk2 ko fk kt vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xkl1 kd kd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xkl2 ko kd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xkin kb ko vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkip kb ko vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkcn kc kb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkcp kc kb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn1 kick kc km vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand of kc and go: no kick before the reference settles
xkn2 km go vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp1 kick kc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp2 kick go vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xks gate kick vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3 ; about 1.5 ma at ss and -40 c; lvt, to reach the gate near vdd when cold; its drain junction also clamps the gate near vdd plus 0.6 v

* start-up timers: the kick from about 0.7 us after en, the filter's buffer until about 2 us
xdr en late vss sky130_fd_pr__res_xhigh_po w=0.35 l=70 ; about 400 kohm
xdc vss late vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 ; near 2.4 pf
xgan ka late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgap ka late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbn go ka vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgbp go ka vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr2 en late2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=240 ; about 1.4 mohm, so that the buffer lets go once the bandgap's slow tail has passed
xdc2 vss late2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3
xlin early late2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlip early late2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsn shut early vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsp shut early vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* filter buffer until the timer ends: it charges the filter's 30 pf to the reference, which the
* bandgap could not do itself without a long overshoot
xqe qe early vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqt qt nb qe vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 ; 200 ua, 7 v/us into 30 pf
xq1 qd vref_in qt vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; wide, and lvt loads above it, so that neither side falls into triode at ss and -40 c
xq2 qo vref_filt qt vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xql1 qd qd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xql2 qo qd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xqs vref_filt shut qo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; releases the filter when the timer ends; small, since its charge on release moved vref_filt by 7 mv at w = 8
xqn vref_filt early qo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with xqs, a transmission gate

* pass device, native nmos follower in its own pwell, body at vreg
xpass vdd gate vreg vreg sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1600 ; long for gm/gds, wide for a gate near vdd at ss and -40 c

* standing load
xsl vreg nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=30 ; 150 ua: the follower's gm at the ring's lightest load, and the start's overshoot drains in time

* decoupling
xco2 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=250 ; 460 pf, carries the ring's edge currents
.ends ldo
