ring and outbuf at 1200 mhz in band 1, duty cycle at clk_out into 0.5 pf
.include $ROOT/circuits/divider.spice

vsup vdd 0 {vdd}

* bias and v-to-i, the pump's mirror in place of the pump
ven en_src 0 {vdd}
ren en_src en 5k
xbias vdd 0 en tail_nbias tail_pbias vmid bias
vvc vctrl_src 0 1.03 ; band 1 crosses 1200 mhz near 1.03 v at tt
rvc vctrl_src vctrl 5k
xvtoi vdd 0 vctrl tail_nbias ring_pbias ring_nbias itune vtoi
xpump_in itune itune 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 ; the pump's itune termination

* band 1
vb0 band0_src 0 {vdd}
rb0 band0_src band0 2k
rb1 band1 0 2k
rb2 band2 0 2k
xring vdd 0 ring_pbias ring_nbias band0 band1 band2 out ring

* loads on out
xoutbuf vdd 0 out clk_out outbuf
cclk clk_out 0 0.5p
vrn rn_src 0 {vdd}
rrn rn_src rn 5k
rm0 vdd m0 5k
rm1 vdd m1 5k
rm2 vdd m2 5k
xdiv vdd 0 out rn m0 m1 m2 fb divider
cfb fb 0 15f
rpre_en vdd pre_en 5k
xpre vdd 0 out pre_en pre_out prescaler
cpre pre_out 0 5f

* wires between the blocks
cw_out out 0 15f ; wire load estimate
cw_ring_pbias ring_pbias 0 15f ; wire load estimate
cw_ring_nbias ring_nbias 0 15f ; wire load estimate
cw_itune itune 0 20f ; wire load estimate
cw_tail_nbias tail_nbias 0 30f ; wire load estimate
cw_tail_pbias tail_pbias 0 10f ; wire load estimate
cw_vmid vmid 0 20f ; wire load estimate
cw_vctrl vctrl 0 20f ; wire load estimate

* start the ring low, so the divider's tspc stages begin in precharge
.ic v(xring.n1)={vdd}

.options method=trap
.control
set num_threads=1

* 8 ps is about 100 points a cycle; on one mismatch sample at tt, 4 and 2 ps moved the duty
* cycle by under 0.01 %. 5 ns of start-up, then at least 11 rising edges
tran 8p 16n 0 8p
set wr_singlescale
set wr_vecnames
wrdata duty.dat v(out) v(clk_out)
.endc
.end
