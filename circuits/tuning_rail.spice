* tuning on the regulated rail: the bias and the v-to-i with the wires that join them to the pump and the ring.
* every deck that runs this v-to-i instantiates this level, so each wire is stated here once
.subckt tuning_rail vdd vreg vss bias_en vctrl vref_filt tail_nbias vmid itune ring_pbias ring_nbias

xbias vdd vss bias_en tail_nbias tail_pbias vmid bias
xvtoi vdd vreg vss vctrl vref_filt tail_nbias ring_pbias ring_nbias itune vtoi_rail

* wire load estimates
cwtailn tail_nbias vss 30f ; bias to the v-to-i and the pump's tail
cwtailp tail_pbias vss 10f ; kept inside the bias corner
cwvmid vmid vss 20f ; bias to the pump's replica
cwitune itune vss 20f ; v-to-i to the pump's mirror
cwvref vref_filt vss 20f ; regulator's filtered reference to the v-to-i
cwrpb ring_pbias vss 15f ; v-to-i to the ring's three stages
cwrnb ring_nbias vss 15f ; v-to-i to the ring's three stages
.ends tuning_rail
