.subckt ldo vdd vss en vref_in vreg

* enable
xie enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice xie

* reference filter
xrf vref_in vrf vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.3 ; about 30 kohm
xcf vrf vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 m=3 ; 30 pf, a corner near 170 khz; the reference's own ripple rises above 300 khz, and the pair's gate-drain overlap from da, which follows vdd, must stay well under it

* bias, 5 ua from the filtered reference
xbf pb vrf bs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; follower, vgs near 0.6 v at 5 ua
xrb bs vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 ; about 70 kohm, 5 ua from the follower's 0.6 v
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pmos unit
xpbn nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copies 5 ua into nb
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nmos unit

* shut-down
xob pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shut-down switches, minimum size
xon nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xog gate enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the follower off

* feedback divider, vreg = 17/16 vref
xrd1 vreg fb vss sky130_fd_pr__res_high_po w=1 l=50 ; one unit above fb and sixteen below; the follower's gate leaves the amplifier only 0.23 v at ss, so vreg goes no higher
xrd2 fb d2 vss sky130_fd_pr__res_high_po w=1 l=50 ; unit of about 18 kohm
xrd3 d2 d3 vss sky130_fd_pr__res_high_po w=1 l=50
xrd4 d3 d4 vss sky130_fd_pr__res_high_po w=1 l=50
xrd5 d4 d5 vss sky130_fd_pr__res_high_po w=1 l=50
xrd6 d5 d6 vss sky130_fd_pr__res_high_po w=1 l=50
xrd7 d6 d7 vss sky130_fd_pr__res_high_po w=1 l=50
xrd8 d7 d8 vss sky130_fd_pr__res_high_po w=1 l=50
xrd9 d8 d9 vss sky130_fd_pr__res_high_po w=1 l=50
xrd10 d9 d10 vss sky130_fd_pr__res_high_po w=1 l=50
xrd11 d10 d11 vss sky130_fd_pr__res_high_po w=1 l=50
xrd12 d11 d12 vss sky130_fd_pr__res_high_po w=1 l=50
xrd13 d12 d13 vss sky130_fd_pr__res_high_po w=1 l=50
xrd14 d13 d14 vss sky130_fd_pr__res_high_po w=1 l=50
xrd15 d14 d15 vss sky130_fd_pr__res_high_po w=1 l=50
xrd16 d15 d16 vss sky130_fd_pr__res_high_po w=1 l=50
xrd17 d16 vss vss sky130_fd_pr__res_high_po w=1 l=50

* loop-gain probe
vbreak fb fbin 0

* error amplifier
xta ta nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=60 ; 300 ua tail, for 2.2 ms of pair gm against the gate's 360 pf
xa1 da vrf ta vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30 ; input pair, wide for weak inversion
xa2 gate fbin ta vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30 ; matched to xa1
xla da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=30 ; lvt and wide, so the output stays saturated up to vdd less 0.2 v; long, since its gds over the pair's gm sets the rejection at dc
xlb gate da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=30 ; matched to xla
xcg vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=400 ; about 360 pf of gate oxide, the loop's dominant pole; fifty times the follower's gate-drain overlap, so vdd reaches the gate 34 db down

* start-up kick, lifts the gate until vreg passes a threshold
xkp kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up
xkn kick vreg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; outruns xkp once vreg passes a threshold
xkd kick enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the kick off while disabled
xks vdd kick gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 ; follower, stops near 1 v by itself

* filter bypass for the first microsecond
xdr en late vss sky130_fd_pr__res_xhigh_po w=0.35 l=120 ; about 680 kohm
xdc vss late vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 ; near 2.6 pf, the bypass opens about 1 us after en
xkf vrf late vref_in vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shorts the reference filter at start-up, so vrf and the bias do not wait for its corner
xkfn vrf early vref_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; with xkf, a transmission gate
xlin early late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xlip early late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice xlin

* pass device, native nmos follower in its own pwell, body at vreg
xpass vdd gate vreg vreg sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1600 ; long for gm/gds above 100, wide for vgs near 0.18 v at 9 ma, ss

* decoupling
xco vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=250 ; 460 pf, carries the ring's edge currents
.ends ldo
