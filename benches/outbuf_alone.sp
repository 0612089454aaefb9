output buffer alone at 1200 mhz, driven like the ring's output stage, into 0.5 pf
.include $ROOT/circuits/tspc2.spice
.include $ROOT/circuits/prescaler.spice

.param fin = 1.2e9
.param edge = 100p

vsup vdd 0 {vdd}

* the ring's last node through its own source impedance
vclk clk_src 0 pulse(0 {vdd} 0.2n {edge} {edge} {0.5/fin - edge} {1/fin})
rclk clk_src clk 1k

* the ring's output inverter
xdrv_p ring clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrv_n ring clk 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_ring ring 0 15f ; wire load estimate

* the ring output's other loads: divide-by-2 and monitor prescaler
xhalf vdd 0 ring half tspc2
chalf half 0 30f ; the counter's clock input
rpre_en vdd pre_en 5k
xpre vdd 0 ring pre_en pre_out prescaler
cpre pre_out 0 5f

xdut vdd 0 ring clk_out outbuf
cload clk_out 0 0.5p

.options method=trap
.control
set num_threads=1

* 3 ns to settle, then 12 cycles
tran 2p 13.2n 0 2p
set wr_singlescale
set wr_vecnames
wrdata outbuf.dat v(clk_out) v(ring)
.endc
.end
