.subckt pump vdd vss up upb dn dnb trim0 trim1 trim2 itune tail_nbias pin vmid vctrl

* tuning current input
xitune itune itune vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; termination the v-to-i is sized for

* trim selects, static
xt0i trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xt0j trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xt0p gate0 trim0 itune vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; passes a gate voltage only
xt0o gate0 trim0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an unused unit off
xt1i trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xt1j trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xt1p gate1 trim1 itune vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; passes a gate voltage only
xt1o gate1 trim1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an unused unit off
xt2i trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xt2j trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xt2p gate2 trim2 itune vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; passes a gate voltage only
xt2o gate2 trim2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an unused unit off

* up reference bank
xra0 nref itune vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 m=6 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 ; six 10 % units, width makes up for narrow-width and vds loss
xra1 nref gate0 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 ; one unit
xra2 nref gate1 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 m=2 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 ; two units
xra3 nref gate2 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 m=4 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 ; four units
xrc pbias vcasn nref vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; wide for a low vdsat

* down bank, a copy of the up reference bank
xda0 ndn itune vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 m=6 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 ; matches xra0
xda1 ndn gate0 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 ; matches xra1
xda2 ndn gate1 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 m=2 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 ; matches xra2
xda3 ndn gate2 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 m=4 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 ; matches xra3
xdc dcom vcasn ndn vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xrc, sets the lower output limit

* up mirror
xpr pref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide for about 0.15 v of vdsat
xprc pbias vcasp pref vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; wide for a low vdsat
xpu pup pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xpr
xpuc ucom vcasp pup vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xprc, sets the upper output limit

* cascode gate bias, a fifth of itune
xbp1 vcasp itune vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 10 ua
xbp2 vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=1.6 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; holds the up mirror 0.25 to 0.3 v from vdd
xbn1 vcasn vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=1.6 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; copies xbp2
xbn2 vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5.4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds the banks near 0.3 v

* steering switches
xsu1 vctrl upb ucom vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 60 mv at 60 ua, short for little channel charge
xsu2 idle up ucom vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matches xsu1
xsd1 vctrl dn dcom vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 30 mv at 60 ua, short for little channel charge
xsd2 idle dnb dcom vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matches xsd1

* buffer input select and pin switch
xpi pinb pin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xpj pinb pin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xm1n bufin pinb vctrl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives a gate only
xm1p bufin pin vctrl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives a gate only
xm2n bufin pin vmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives a gate only
xm2p bufin pinb vmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives a gate only
xo1n vctrl pin idle vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; charges the filter, about 1 kohm
xo1p vctrl pinb idle vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; charges the filter, about 1 kohm

* buffer, n-input half for the upper range
xnt ntail tail_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 ua tail
xn1 nmir bufin ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low vt reaches down to 0.6 v
xn2 idle idle ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xn1
xn3 nmir nmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt leaves room up to 1.5 v
xn4 idle nmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xn3

* buffer, p-input half for the lower range
xpb0 ptailbias tail_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 ua
xpb1 ptailbias ptailbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail reference
xpt ptail ptailbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 ua tail
xp1 pmir bufin ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low vt reaches up to 1.1 v
xp2 idle idle ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xp1
xp3 pmir pmir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load
xp4 idle pmir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xp3

* idle node reservoir
xcidle idle vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pf carries a one-sided pulse

cw_itune itune vss 15f ; wire load estimate
cw_gate0 gate0 vss 2f ; wire load estimate
cw_gate1 gate1 vss 2f ; wire load estimate
cw_gate2 gate2 vss 2f ; wire load estimate
cw_trim0b trim0b vss 1f ; wire load estimate
cw_trim1b trim1b vss 1f ; wire load estimate
cw_trim2b trim2b vss 1f ; wire load estimate
cw_nref nref vss 2f ; wire load estimate
cw_ndn ndn vss 2f ; wire load estimate
cw_pbias pbias vss 5f ; wire load estimate
cw_pref pref vss 2f ; wire load estimate
cw_pup pup vss 2f ; wire load estimate
cw_ucom ucom vss 3f ; wire load estimate
cw_dcom dcom vss 3f ; wire load estimate
cw_vcasn vcasn vss 3f ; wire load estimate
cw_vcasp vcasp vss 3f ; wire load estimate
cw_idle idle vss 5f ; wire load estimate
cw_bufin bufin vss 2f ; wire load estimate
cw_pinb pinb vss 2f ; wire load estimate
cw_ntail ntail vss 1f ; wire load estimate
cw_nmir nmir vss 1f ; wire load estimate
cw_ptailbias ptailbias vss 1f ; wire load estimate
cw_ptail ptail vss 1f ; wire load estimate
cw_pmir pmir vss 1f ; wire load estimate
.ends pump
