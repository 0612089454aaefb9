.subckt pll vdd vss ref_in bias_en en rn pin mon_en band0 band1 band2 m0 m1 m2 trim0 trim1 trim2 clk_out fb mon vctrl

* bias and reference path
xbias vdd vss bias_en tail_nbias tail_pbias vmid bias
xrefbuf vdd vss ref_in ref refbuf
xpfd vdd vss ref fb en up upb dn dnb pfd

* pump and filter
xpump vdd vss up upb dn dnb trim0 trim1 trim2 itune tail_nbias pin vmid vctrl pump
xfilter vctrl vss filter

* oscillator
xvtoi vdd vss vctrl tail_nbias ring_pbias ring_nbias itune vtoi
xring vdd vss ring_pbias ring_nbias band0 band1 band2 ring_out ring

* loads of the ring
xoutbuf vdd vss ring_out clk_out outbuf
xdivider vdd vss ring_out rn m0 m1 m2 fb divider
xprescaler vdd vss ring_out mon_en mon prescaler

* wire load estimates between blocks
cwref ref vss 10f
cwup up vss 10f
cwupb upb vss 10f
cwdn dn vss 10f
cwdnb dnb vss 10f
cwvctrl vctrl vss 20f
cwitune itune vss 20f
cwtailn tail_nbias vss 30f
cwtailp tail_pbias vss 10f
cwvmid vmid vss 20f
cwrpb ring_pbias vss 15f
cwrnb ring_nbias vss 15f
cwring ring_out vss 15f
cwfb fb vss 15f
.ends pll
