.subckt ring_rail vdd vreg vss ring_pbias ring_nbias bank1 bank2 bank3 bank4 bank5 bank6 bank7 out

* stage 1
xps1 pv1 ring_pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=12 ; low threshold, 12 x the v-to-i's unit: on 1.45 v the regular pmos has 0.4 v of drive at -40 c
xpi1 n1 n3 pv1 vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; low-threshold share of the pull-up, slower when hot
xpj1 n1 n3 pv1 vreg sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; regular share, faster when hot; the mix holds the drift in bands 0 and 7
xni1 n1 n3 nv1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low threshold, sets the fall against the pull-up for an even duty cycle
xns1 nv1 ring_nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=12 ; 12 x the v-to-i's unit, wide for a low saturation voltage
xc11 n1 b11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 ; bank units grow by about 15 % in side, so that each band steps by a similar ratio
xsw11 b11 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xc12 n1 b12 sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 ; switch width scales with the unit, 3 um for a 6 um unit
xsw12 b12 bank2 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xc13 n1 b13 sky130_fd_pr__cap_mim_m3_1 w=4.05 l=4.05
xsw13 b13 bank3 vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xc14 n1 b14 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xsw14 b14 bank4 vss vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.15 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xc15 n1 b15 sky130_fd_pr__cap_mim_m3_1 w=5.45 l=5.45
xsw15 b15 bank5 vss vss sky130_fd_pr__nfet_01v8 w=2.48 l=0.15 ad=0.7192 as=0.7192 pd=5.54 ps=5.54
xc16 n1 b16 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xsw16 b16 bank6 vss vss sky130_fd_pr__nfet_01v8 w=3.31 l=0.15 ad=0.9599 as=0.9599 pd=7.2 ps=7.2
xc17 n1 b17 sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3
xsw17 b17 bank7 vss vss sky130_fd_pr__nfet_01v8 w=4.44 l=0.15 ad=1.288 as=1.288 pd=9.46 ps=9.46
xbp1 o1 n1 vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; output inverter, and its copy as a dummy on the other nodes
xbn1 o1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* stage 2
xps2 pv2 ring_pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=12
xpi2 n2 n1 pv2 vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpj2 n2 n1 pv2 vreg sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
xni2 n2 n1 nv2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xns2 nv2 ring_nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=12
xc21 n2 b21 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xsw21 b21 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xc22 n2 b22 sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55
xsw22 b22 bank2 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xc23 n2 b23 sky130_fd_pr__cap_mim_m3_1 w=4.05 l=4.05
xsw23 b23 bank3 vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xc24 n2 b24 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xsw24 b24 bank4 vss vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.15 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xc25 n2 b25 sky130_fd_pr__cap_mim_m3_1 w=5.45 l=5.45
xsw25 b25 bank5 vss vss sky130_fd_pr__nfet_01v8 w=2.48 l=0.15 ad=0.7192 as=0.7192 pd=5.54 ps=5.54
xc26 n2 b26 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xsw26 b26 bank6 vss vss sky130_fd_pr__nfet_01v8 w=3.31 l=0.15 ad=0.9599 as=0.9599 pd=7.2 ps=7.2
xc27 n2 b27 sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3
xsw27 b27 bank7 vss vss sky130_fd_pr__nfet_01v8 w=4.44 l=0.15 ad=1.288 as=1.288 pd=9.46 ps=9.46
xbp2 o2 n2 vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbn2 o2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* stage 3
xps3 pv3 ring_pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=12
xpi3 n3 n2 pv3 vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpj3 n3 n2 pv3 vreg sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
xni3 n3 n2 nv3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xns3 nv3 ring_nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=12
xc31 n3 b31 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xsw31 b31 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xc32 n3 b32 sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55
xsw32 b32 bank2 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xc33 n3 b33 sky130_fd_pr__cap_mim_m3_1 w=4.05 l=4.05
xsw33 b33 bank3 vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xc34 n3 b34 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xsw34 b34 bank4 vss vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.15 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xc35 n3 b35 sky130_fd_pr__cap_mim_m3_1 w=5.45 l=5.45
xsw35 b35 bank5 vss vss sky130_fd_pr__nfet_01v8 w=2.48 l=0.15 ad=0.7192 as=0.7192 pd=5.54 ps=5.54
xc36 n3 b36 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xsw36 b36 bank6 vss vss sky130_fd_pr__nfet_01v8 w=3.31 l=0.15 ad=0.9599 as=0.9599 pd=7.2 ps=7.2
xc37 n3 b37 sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3
xsw37 b37 bank7 vss vss sky130_fd_pr__nfet_01v8 w=4.44 l=0.15 ad=1.288 as=1.288 pd=9.46 ps=9.46
xbp3 o3 n3 vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbn3 o3 n3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* level restorer
xrp out o3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; stays off with o3 at vreg, 0.44 v under vdd at most
xrn out o3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; low threshold puts the trip near vreg/2

* wire load estimates
cw_n1 n1 vss 26f ; from the drawn cell's extraction, until the extracted netlist replaces them
cw_n2 n2 vss 26f
cw_n3 n3 vss 26f
cw_pv1 pv1 vss 28f
cw_nv1 nv1 vss 26f
cw_pv2 pv2 vss 28f
cw_nv2 nv2 vss 26f
cw_pv3 pv3 vss 28f
cw_nv3 nv3 vss 26f
cw_o1 o1 vss 3f
cw_o2 o2 vss 3f
cw_o3 o3 vss 7f
.ends ring_rail
