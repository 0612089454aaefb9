.subckt counter vdd vss in rn m0 m1 m2 out

* reset release, retimed to in
xsync vdd vss vdd in rn run dffr ; all bits leave reset on the same edge
cw_run run vss 5f ; wire load estimate

* state, and the terminal count registered as the output
* bit 0 is stored inverted, so reset leaves state one and out rises on the first edge after run
xbit0 vdd vss d0n in run q0n dffr
xbit1 vdd vss d1 in run q1 dffr
xbit2 vdd vss d2 in run q2 dffr
xlast vdd vss dl in run last dffr ; high in state zero, so the load select comes straight from a register
cw_q0n q0n vss 3f ; wire load estimate
cw_q1 q1 vss 3f ; wire load estimate
cw_q2 q2 vss 3f ; wire load estimate
cw_last last vss 2f ; wire load estimate

* state complements
xq0_p q0 q0n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; one level of the critical path
xq0_n q0 q0n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; one level of the critical path
xq1b_p q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; one level of the critical path
xq1b_n q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; one level of the critical path
xq2b_p q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; one level of the critical path
xq2b_n q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; one level of the critical path
cw_q0 q0 vss 1.5f ; wire load estimate
cw_q1b q1b vss 1.5f ; wire load estimate
cw_q2b q2b vss 1.5f ; wire load estimate

* modulus complements
xm1b_p m1b m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static, minimum
xm1b_n m1b m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum
xm2b_p m2b m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static, minimum
xm2b_n m2b m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum
cw_m1b m1b vss 1f ; wire load estimate
cw_m2b m2b vss 1f ; wire load estimate

* state one comes next
xdl_p0 dl_x0 q0n vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; three in series, widened to settle within a cycle at ss
xdl_p1 dl_x1 q1 dl_x0 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; three in series, widened to settle within a cycle at ss
xdl_p2 dl q2 dl_x1 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; three in series, widened to settle within a cycle at ss
xdl_n0 dl q0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xdl_n1 dl q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xdl_n2 dl q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
cw_dl dl vss 1f ; wire load estimate
cw_dl_x0 dl_x0 vss 0.5f ; wire load estimate
cw_dl_x1 dl_x1 vss 0.5f ; wire load estimate

* count down, bit 1 inverted
xx1_pa1 x1_x q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series, on the critical path
xx1_pa2 x1_x q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series, on the critical path
xx1_pb1 dec1b q1b x1_x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series, on the critical path
xx1_pb2 dec1b q0n x1_x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series, on the critical path
xx1_na1 dec1b q1 x1_ya vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, on the critical path
xx1_na2 x1_ya q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, on the critical path
xx1_nb1 dec1b q1b x1_yb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, on the critical path
xx1_nb2 x1_yb q0n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, on the critical path
cw_dec1b dec1b vss 1f ; wire load estimate
cw_x1_x x1_x vss 0.5f ; wire load estimate
cw_x1_ya x1_ya vss 0.5f ; wire load estimate
cw_x1_yb x1_yb vss 0.5f ; wire load estimate

* count down, bit 2 inverted, q2 q1 + q2 q0 + q2b q1b q0b in one gate
xx2_pa x2_x q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; three in series, on the critical path
xx2_pb x2_y q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; three in series, on the critical path
xx2_pc x2_x q0 x2_y vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; three in series, on the critical path
xx2_pd dec2b q2b x2_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; three in series, on the critical path
xx2_pe dec2b q1b x2_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; three in series, on the critical path
xx2_pf dec2b q0n x2_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; three in series, on the critical path
xx2_na dec2b q2 x2_u vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, on the critical path
xx2_nb x2_u q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, on the critical path
xx2_nc x2_u q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, on the critical path
xx2_nd dec2b q2b x2_v vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three in series, on the critical path
xx2_ne x2_v q1b x2_w vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three in series, on the critical path
xx2_nf x2_w q0n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three in series, on the critical path
cw_dec2b dec2b vss 1f ; wire load estimate
cw_x2_x x2_x vss 0.5f ; wire load estimate
cw_x2_y x2_y vss 0.5f ; wire load estimate
cw_x2_u x2_u vss 0.5f ; wire load estimate
cw_x2_v x2_v vss 0.5f ; wire load estimate
cw_x2_w x2_w vss 0.5f ; wire load estimate

* load the modulus in state zero, else count down
xld0_pa1 ld0_x last vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series, on the critical path
xld0_pa2 ld0_x m0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series, on the critical path
xld0_pb1 d0n lastb ld0_x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series, on the critical path
xld0_pb2 d0n q0n ld0_x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series, on the critical path
xld0_na1 d0n last ld0_ya vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, on the critical path
xld0_na2 ld0_ya m0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, on the critical path
xld0_nb1 d0n lastb ld0_yb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, on the critical path
xld0_nb2 ld0_yb q0n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, on the critical path
cw_d0n d0n vss 1f ; wire load estimate
cw_ld0_x ld0_x vss 0.5f ; wire load estimate
cw_ld0_ya ld0_ya vss 0.5f ; wire load estimate
cw_ld0_yb ld0_yb vss 0.5f ; wire load estimate
xld1_pa1 ld1_x last vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series, on the critical path
xld1_pa2 ld1_x m1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series, on the critical path
xld1_pb d1 dec1b ld1_x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series, on the critical path
xld1_na1 d1 last ld1_ya vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, on the critical path
xld1_na2 ld1_ya m1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, on the critical path
xld1_nb d1 dec1b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; single device, late input
cw_d1 d1 vss 1f ; wire load estimate
cw_ld1_x ld1_x vss 0.5f ; wire load estimate
cw_ld1_ya ld1_ya vss 0.5f ; wire load estimate
xld2_pa1 ld2_x last vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series, on the critical path
xld2_pa2 ld2_x m2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series, on the critical path
xld2_pb d2 dec2b ld2_x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series, on the critical path
xld2_na1 d2 last ld2_ya vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, on the critical path
xld2_na2 ld2_ya m2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, on the critical path
xld2_nb d2 dec2b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; single device, late input
cw_d2 d2 vss 1f ; wire load estimate
cw_ld2_x ld2_x vss 0.5f ; wire load estimate
cw_ld2_ya ld2_ya vss 0.5f ; wire load estimate

* output buffer, keeps the fb load off the load select
xlastb_p lastb last vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, light load on last
xlastb_n lastb last vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on last
xout_p out lastb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; fb net and one pfd clock input, about 20 ff
xout_n out lastb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fb net and one pfd clock input, about 20 ff
cw_lastb lastb vss 1f ; wire load estimate

.ends counter
