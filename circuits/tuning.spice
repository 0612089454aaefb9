* tuning: the bias and the v-to-i with the wires that join them to the pump and the ring.
* every deck that runs the v-to-i instantiates this level, so each wire is stated here once
.subckt tuning vdd vss bias_en vctrl tail_nbias vmid itune ring_pbias ring_nbias

xbias vdd vss bias_en tail_nbias tail_pbias vmid bias
xvtoi vdd vss vctrl tail_nbias ring_pbias ring_nbias itune vtoi

* wire load estimates
cwtailn tail_nbias vss 30f ; bias to the v-to-i and the pump's tail
cwtailp tail_pbias vss 10f ; kept inside the bias corner
cwvmid vmid vss 20f ; bias to the pump's replica
cwitune itune vss 20f ; v-to-i to the pump's mirror
cwrpb ring_pbias vss 15f ; v-to-i to the ring's eight stages
cwrnb ring_nbias vss 15f ; v-to-i to the ring's eight stages
.ends tuning
