.subckt pump vdd vss up upb dn dnb trim0 trim1 trim2 itune tail_nbias pin vmid vctrl

* tuning current input
xitune itune itune vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; termination assumed by the v-to-i

* trim gate selects
xt0i trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt0j trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt0p gate0 trim0 itune vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt0o gate0 trim0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1i trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1j trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt1p gate1 trim1 itune vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt1o gate1 trim1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2i trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2j trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt2p gate2 trim2 itune vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt2o gate2 trim2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference bank for the up current
xra0 nref itune vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 m=6 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 ; 60 % base, unit width corrects the narrow-width and vds loss
xra1 nref gate0 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 m=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xra2 nref gate1 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 m=2 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xra3 nref gate2 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 m=4 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xrc pbias vcasn nref vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* down bank, a copy of the reference bank
xda0 ndn itune vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 m=6 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xda1 ndn gate0 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 m=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xda2 ndn gate1 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 m=2 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xda3 ndn gate2 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 m=4 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xdc dcom vcasn ndn vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* up mirror
xpr pref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprc pbias vcasp pref vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpu pup pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpuc ucom vcasp pup vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode bias
xbn1 vcasn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn2 vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp1 vcasp itune vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* steering switches
xsu1 vctrl upb ucom vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsu2 idle up ucom vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsd1 vctrl dn dcom vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd2 idle dnb dcom vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* buffer input and pin switches
xpi pinb pin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpj pinb pin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1n bufin pinb vctrl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1p bufin pin vctrl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2n bufin pin vmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2p bufin pinb vmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo1n vctrl pin idle vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1p vctrl pinb idle vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* buffer, n-input half
xnt ntail tail_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 nmir bufin ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 idle idle ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 nmir nmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 idle nmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer, p-input half
xpb0 ptailbias tail_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1 ptailbias ptailbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt ptail ptailbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 pmir bufin ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 idle idle ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3 pmir pmir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 idle pmir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* idle node reservoir
xcidle idle vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* wire load estimate
cw_itune itune vss 10f
cw_nref nref vss 2f
cw_ndn ndn vss 2f
cw_pbias pbias vss 5f
cw_pref pref vss 2f
cw_pup pup vss 2f
cw_ucom ucom vss 3f
cw_dcom dcom vss 3f
cw_idle idle vss 5f
cw_vcasn vcasn vss 3f
cw_vcasp vcasp vss 3f
cw_bufin bufin vss 2f
cw_ntail ntail vss 1f
cw_ptail ptail vss 1f
cw_nmir nmir vss 1f
cw_pmir pmir vss 1f
cw_ptailbias ptailbias vss 1f
cw_gate0 gate0 vss 2f
cw_gate1 gate1 vss 2f
cw_gate2 gate2 vss 2f
cw_trim0b trim0b vss 1f
cw_trim1b trim1b vss 1f
cw_trim2b trim2b vss 1f
cw_pinb pinb vss 2f
.ends
