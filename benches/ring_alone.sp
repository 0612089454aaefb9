ring in band 0 at vctrl = 1.35 v, fed by the v-to-i and bias, with the loads of the pll
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/vtoi.spice
.include $ROOT/circuits/outbuf.spice
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/tspc2.spice
.include $ROOT/circuits/counter.spice
.include $ROOT/circuits/dffr.spice
.include $ROOT/circuits/prescaler.spice
.include $ROOT/circuits/ring_loads.spice
.include $ROOT/circuits/tuning.spice
.include $ROOT/circuits/oscillator.spice

vsup vdd 0 {vdd}

* the oscillator level of the pll, with its wires; the pump's input device terminates itune
ven en_src 0 {vdd}
ren en_src en 5k
vvc vctrl_src 0 1.35
rvc vctrl_src vctrl 5k
xpump_in itune itune 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5

* band 0: every switch off; divide by 16, monitor enabled
rb0 band0 0 2k
rb1 band1 0 2k
rb2 band2 0 2k
vrn rn_src 0 {vdd}
rrn rn_src rn 5k
rm0 vdd m0 5k
rm1 vdd m1 5k
rm2 vdd m2 5k
rpre_en vdd pre_en 5k
xosc vdd vdd vdd 0 en vctrl tail_nbias vmid itune band0 band1 band2 rn m0 m1 m2 pre_en out clk_out fb mon oscillator

* outside the oscillator: the pad, the phase detector's fb flip-flop and the logic's monitor input
cclk clk_out 0 0.5p
xfbload vdd 0 vdd fb vdd fb_q dffr
cmon mon 0 5f

* start the ring low, so the divider's tspc stages begin in precharge
.ic v(xosc.xring.n1)={vdd}

* a 10 gohm shunt from every node to ground lets the operating point's gmin stepping end in a
* few hundred iterations instead of about 1400; it leaks 0.18 na at 1.8 v
.options method=trap rshunt=1e10
.tran 10p 14n 0 10p
.meas tran t_first when v(out)={vdd/2} rise=4
.meas tran t_last when v(out)={vdd/2} rise=14
.meas tran f_high_mhz param='10/(t_last - t_first)/1e6'
.end
