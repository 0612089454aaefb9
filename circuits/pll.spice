.subckt pll vdd vss ref_in bias_en en rn pin mon_en band0 band1 band2 m0 m1 m2 trim0 trim1 trim2 clk_out fb mon vctrl

* reference path
xrefbuf vdd vss ref_in ref refbuf
xpfd vdd vss ref fb en up upb dn dnb pfd

* pump and filter
xpump vdd vss up upb dn dnb trim0 trim1 trim2 itune tail_nbias pin vmid vctrl pump
xfilter vctrl vss filter

* oscillator: tuning, ring and its loads, with the wires between them in its own level
xosc vdd vdd vdd vss bias_en vctrl tail_nbias vmid itune band0 band1 band2 rn m0 m1 m2 mon_en ring_out clk_out fb mon oscillator

* wire load estimates between blocks; the oscillator's own are in its level
cwref ref vss 10f
cwup up vss 10f
cwupb upb vss 10f
cwdn dn vss 10f
cwdnb dnb vss 10f
cwvctrl vctrl vss 20f
.ends pll
