.subckt bandgap vdd vss en vref

* enable
xie enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice xie

* mult repeats m on every multi-finger device, so that the kit's mismatch model sees all fingers

* current source, 6 ua a branch at 27 c
xp1 vref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4 ; both branches, 12 ua; w/l 8 keeps 0.27 v of overdrive under 0.48 v of headroom
xp3 nt pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 ; amplifier tail bias, 6 ua; twice xa3, so the loads always carry the tail

* bipolars, 24 to 1, and the two branches from vref
xq1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40 ; unit, centre of a 5 by 5 array
xq2 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=24 m=24 ; the ring around xq1; 82 mv of delta vbe keeps the amplifier's offset gain to vref near 7
xr1 vb ve vss sky130_fd_pr__res_high_po w=1 l=41 ; 13.7 kohm sets 6 ua
xr2 vref va vss sky130_fd_pr__res_high_po w=1 l=254 ; ratio to xr1 cancels vbe's slope
xr3 vref vb vss sky130_fd_pr__res_high_po w=1 l=254 ; matched to xr2; the pair splits xp1's current, so no mirror ratio enters vref

* amplifier, nmos input for a common mode from 0.5 to 0.9 v
xa1 pa vb ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4 ; low vt for 0.5 v at 125 c; 160 um2 for offset, and few enough gates that vb's pole stays near 10 mhz
xa2 pg va ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4 ; matched to xa1
xa3 pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; a quarter of xp1 at a quarter of its current, so pa sits at pg's level
xa4 pg pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to xa3
xa5 nt nt vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; tail mirror input
xa6 ns nt vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; tail, 6 ua; wide for the 0.14 v left to it at 125 c

* start-up, pulls pg down until vref rises
xsp st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, well under 1 ua
xsn st vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; outruns xsp once vref passes a threshold
xsd st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds start-up off while disabled
xsi pg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a few ua into the core

* shut-down
xop pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shut-down switches, minimum size
xon nt enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xov vref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation
xc pz vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pf dominant pole, and pg follows vdd
xrz pg pz vss sky130_fd_pr__res_high_po w=1 l=122 ; 40 kohm, its zero near 5 mhz offsets vb's pole
.ends bandgap
