.subckt ring vdd vss ring_pbias ring_nbias band0 band1 band2 out

* stage 1
xps1 pv1 ring_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 ; 12 x the vtoi unit, 1.2 ma at mid-rail
xpi1 n1 n3 pv1 vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; wide, so the starving pair sets the edge
xni1 n1 n3 nv1 vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; half of xpi1
xns1 nv1 ring_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 ; 12 x the vtoi unit
xc10 n1 b10 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; c_u = 52 ff, band 7 near 0.35 ghz at tt once extracted
xc11 n1 b11 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
xc12 n1 b12 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
xsw10 b10 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; w=1.5 a unit: off junctions slow band 0 (w=2 cost 2.4 %), and r_on c_u stays near 16 ps against 100 ps edges
xsw11 b11 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2
xsw12 b12 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4
xbp1 d1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; dummy load, keeps the stages equal
xbn1 d1 n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* stage 2
xps2 pv2 ring_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
xpi2 n2 n1 pv2 vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xni2 n2 n1 nv2 vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xns2 nv2 ring_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12
xc20 n2 b20 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc21 n2 b21 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
xc22 n2 b22 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
xsw20 b20 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw21 b21 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2
xsw22 b22 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4
xbp2 d2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; dummy load, keeps the stages equal
xbn2 d2 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* stage 3
xps3 pv3 ring_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
xpi3 n3 n2 pv3 vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xni3 n3 n2 nv3 vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xns3 nv3 ring_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12
xc30 n3 b30 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc31 n3 b31 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
xc32 n3 b32 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4
xsw30 b30 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw31 b31 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2
xsw32 b32 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4
xbp3 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives outbuf, divider and prescaler
xbn3 out n3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half of xbp3

.ends ring
