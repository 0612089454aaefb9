* oscillator: the tuning level, the ring and the ring's loads, each with its wires in its own level.
* the tuning level and the ring each have their own supply pin, so that a bench can meter them
* and a regulator can feed them; the pll ties both to vdd
.subckt oscillator vdd vdd_tune vdd_ring vss bias_en vctrl tail_nbias vmid itune band0 band1 band2 rn m0 m1 m2 mon_en ring_out clk_out fb mon

xtuning vdd_tune vss bias_en vctrl tail_nbias vmid itune ring_pbias ring_nbias tuning
xring vdd_ring vss ring_pbias ring_nbias band0 band1 band2 ring_out ring
xloads vdd vss ring_out rn m0 m1 m2 mon_en clk_out fb mon ring_loads
.ends oscillator
