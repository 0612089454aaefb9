.subckt counter vdd vss in rn m0 m1 m2 out

* reset release, retimed to in
xsync vdd vss vdd in rn run dffr ; all bits leave reset on the same edge
cw_run run vss 5f ; wire load estimate

* state, and the terminal count registered as the output
xbit0 vdd vss d0n in run q0n dffr ; bit 0 is stored inverted, so reset leaves state one
xbit1 vdd vss d1 in run q1 dffr
xbit2 vdd vss d2 in run q2 dffr
xlast vdd vss dl in run out dffr ; out is high in state zero, so the load select comes straight from a register
cw_q0n q0n vss 3f ; wire load estimate
cw_q1 q1 vss 3f ; wire load estimate
cw_q2 q2 vss 3f ; wire load estimate

* state complements
xq0_p q0 q0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq0_n q0 q0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1b_p q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq1b_n q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2b_p q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq2b_n q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_q0 q0 vss 1.5f ; wire load estimate
cw_q1b q1b vss 1.5f ; wire load estimate
cw_q2b q2b vss 1.5f ; wire load estimate

* modulus complements
xm0b_p m0b m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm0b_n m0b m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1b_p m1b m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1b_n m1b m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2b_p m2b m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2b_n m2b m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_m0b m0b vss 1f ; wire load estimate
cw_m1b m1b vss 1f ; wire load estimate
cw_m2b m2b vss 1f ; wire load estimate

* state one comes next, out follows
xdl_p0 dl_x0 q0n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdl_p1 dl_x1 q1 dl_x0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdl_p2 dl q2 dl_x1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdl_n0 dl q0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl_n1 dl q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl_n2 dl q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_dl dl vss 1f ; wire load estimate
cw_dl_x0 dl_x0 vss 0.5f ; wire load estimate
cw_dl_x1 dl_x1 vss 0.5f ; wire load estimate

* count down, bit 1 inverted
xx1_pa1 x1_x q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xx1_pa2 x1_x q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xx1_pb1 dec1b q1b x1_x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xx1_pb2 dec1b q0n x1_x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xx1_na1 dec1b q1 x1_ya vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xx1_na2 x1_ya q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xx1_nb1 dec1b q1b x1_yb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xx1_nb2 x1_yb q0n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dec1b dec1b vss 1f ; wire load estimate
cw_x1_x x1_x vss 0.5f ; wire load estimate
cw_x1_ya x1_ya vss 0.5f ; wire load estimate
cw_x1_yb x1_yb vss 0.5f ; wire load estimate

* count down, bit 2 inverted, one complex gate
xx2_pa x2_x q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xx2_pb x2_y q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xx2_pc x2_x q0 x2_y vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xx2_pd dec2b q2b x2_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xx2_pe dec2b q1b x2_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xx2_pf dec2b q0n x2_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xx2_na dec2b q2 x2_u vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xx2_nb x2_u q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xx2_nc x2_u q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xx2_nd dec2b q2b x2_v vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xx2_ne x2_v q1b x2_w vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xx2_nf x2_w q0n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cw_dec2b dec2b vss 1f ; wire load estimate
cw_x2_x x2_x vss 0.5f ; wire load estimate
cw_x2_y x2_y vss 0.5f ; wire load estimate
cw_x2_u x2_u vss 0.5f ; wire load estimate
cw_x2_v x2_v vss 0.5f ; wire load estimate
cw_x2_w x2_w vss 0.5f ; wire load estimate

* load the modulus in state zero, else count down
xld0_pa1 ld0_x out vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xld0_pa2 ld0_x m0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xld0_pb d0 q0 ld0_x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xld0_na1 d0 out ld0_ya vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xld0_na2 ld0_ya m0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xld0_nb d0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cw_d0 d0 vss 1f ; wire load estimate
cw_ld0_x ld0_x vss 0.5f ; wire load estimate
cw_ld0_ya ld0_ya vss 0.5f ; wire load estimate
xd0n_p d0n d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd0n_n d0n d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_d0n d0n vss 1f ; wire load estimate
xld1_pa1 ld1_x out vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xld1_pa2 ld1_x m1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xld1_pb d1 dec1b ld1_x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xld1_na1 d1 out ld1_ya vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xld1_na2 ld1_ya m1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xld1_nb d1 dec1b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cw_d1 d1 vss 1f ; wire load estimate
cw_ld1_x ld1_x vss 0.5f ; wire load estimate
cw_ld1_ya ld1_ya vss 0.5f ; wire load estimate
xld2_pa1 ld2_x out vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xld2_pa2 ld2_x m2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xld2_pb d2 dec2b ld2_x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xld2_na1 d2 out ld2_ya vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xld2_na2 ld2_ya m2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xld2_nb d2 dec2b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cw_d2 d2 vss 1f ; wire load estimate
cw_ld2_x ld2_x vss 0.5f ; wire load estimate
cw_ld2_ya ld2_ya vss 0.5f ; wire load estimate

.ends counter
