* oscillator on the regulated rail: the tuning level, the band decoder, the ring and the ring's loads.
* vreg feeds the ring, the v-to-i's pmos reference and the band decoder; the v-to-i and the loads stay on vdd
.subckt oscillator_rail vdd vreg vss bias_en vctrl vref_filt tail_nbias vmid itune band0 band1 band2 rn m0 m1 m2 mon_en ring_out clk_out fb mon

xtuning vdd vreg vss bias_en vctrl vref_filt tail_nbias vmid itune ring_pbias ring_nbias tuning_rail
* the bank switches' gates come from vreg: from vdd their resistance moved each bank's share of the
* node with vdd, a pushing of -0.13 at ss
xdecoder vreg vss band0 band1 band2 bank1 bank2 bank3 bank4 bank5 bank6 bank7 banddec
xring vdd vreg vss ring_pbias ring_nbias bank1 bank2 bank3 bank4 bank5 bank6 bank7 ring_out ring_rail
xloads vdd vss ring_out rn m0 m1 m2 mon_en clk_out fb mon ring_loads

* wire load estimates
cwbank1 bank1 vss 8f ; decoder to the three stages' switches
cwbank2 bank2 vss 8f
cwbank3 bank3 vss 8f
cwbank4 bank4 vss 8f
cwbank5 bank5 vss 8f
cwbank6 bank6 vss 8f
cwbank7 bank7 vss 8f
.ends oscillator_rail
