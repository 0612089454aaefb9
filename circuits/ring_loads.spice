* ring_loads: what the ring's output drives (output buffer, feedback divider, monitor prescaler)
* with the wires that join them. the oscillator and the benches of each load instantiate it
.subckt ring_loads vdd vss in rn m0 m1 m2 mon_en clk_out fb mon

xoutbuf vdd vss in clk_out outbuf
xdivider vdd vss in rn m0 m1 m2 fb divider
xprescaler vdd vss in mon_en mon prescaler

* wire load estimates
cwring in vss 15f ; ring output to its three loads
cwfb fb vss 15f ; divider to the phase detector
cwmon mon vss 10f ; prescaler to the monitor's counter in the logic
.ends ring_loads
