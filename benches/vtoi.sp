v-to-i for the ring on its regulated rail, at the corner: supply sensitivity of the ring's bias currents, the pole from vctrl and a vctrl step

* the bias cell has its own meter, so the v-to-i's current from vdd is told apart
vsup vdd 0 dc {vdd} ac 0
vbias_i vdd vdd_bias 0
vrail vreg 0 dc 1.445
vref vref_filt 0 dc 1.2315
vvc vctrl 0 dc 0.9 ac 0 pulse(0.9 0.9 0 1n 1n 1n 2n)
xbias vdd_bias 0 vdd_bias tail_nbias tail_pbias vmid bias
xvtoi vdd vreg 0 vctrl vref_filt tail_nbias ring_pbias ring_nbias itune vtoi_rail

* the tuning level's wires to the pump and the ring
cwrpb ring_pbias 0 15f
cwrnb ring_nbias 0 15f
cwitune itune 0 20f

* the pump's input diode
vmt itune itune_d 0
xpump itune_d itune_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=5 m=5

* one ring stage's starving devices, metered, and the other two stages' as the gates' load
vholdn holdn 0 0.7
vmn holdn copyn 0
xcopyn copyn ring_nbias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=12 m=12
xloadn holdn ring_nbias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=24 m=24
vholdp holdp 0 0.75
vmp copyp holdp 0
xcopyp copyp ring_pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=12 m=12
xloadp holdp ring_pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=24 m=24

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vnominal = @vsup[dc]
let vlow = 0.99*vnominal
let vhigh = 1.01*vnominal

* operating points over the pump's range, with the converter's references and outputs
foreach vc 0 0.45 0.9 1.35 1.55
  alter vvc dc=$vc
  op
  let i_copyn = i(vmn)
  let i_copyp = i(vmp)
  let i_itune = i(vmt)
  let i_vdd = -i(vsup) - i(vbias_i)
  let i_xdn = @m.xvtoi.xdn.msky130_fd_pr__nfet_01v8[id]
  let i_xdp = @m.xvtoi.xdp.msky130_fd_pr__pfet_01v8_lvt[id]
  let i_xpa = @m.xvtoi.xpa.msky130_fd_pr__pfet_01v8_lvt[id]
  let i_xpb = @m.xvtoi.xpb.msky130_fd_pr__pfet_01v8_lvt[id]
  wrdata op_{$vc}.dat i_copyn i_copyp i_itune i_vdd i_xdn i_xdp i_xpa i_xpb v(vctrl)
  destroy $curplot
end

foreach vc 0.45 0.9 1.35
  alter vvc dc=$vc

  * 1 % either side of the corner's supply
  alter vsup dc=$&vlow
  op
  let i_copyn = i(vmn)
  let i_copyp = i(vmp)
  wrdata low_{$vc}.dat i_copyn i_copyp v(vdd)
  destroy $curplot
  alter vsup dc=$&vhigh
  op
  let i_copyn = i(vmn)
  let i_copyp = i(vmp)
  wrdata high_{$vc}.dat i_copyn i_copyp v(vdd)
  destroy $curplot
  alter vsup dc=$&vnominal

  * 1 v of tone on vdd at 10 mhz
  alter vsup acmag=1
  ac lin 1 10meg 10meg
  let n_re = real(i(vmn))
  let n_im = imag(i(vmn))
  let p_re = real(i(vmp))
  let p_im = imag(i(vmp))
  wrdata tone_{$vc}.dat n_re n_im p_re p_im
  destroy $curplot
  alter vsup acmag=0

  * the pole from vctrl to the ring's currents
  alter vvc acmag=1
  ac dec 20 100k 3g
  let n_mag = mag(i(vmn))
  let p_mag = mag(i(vmp))
  wrdata pole_{$vc}.dat n_mag p_mag
  destroy $curplot
  alter vvc acmag=0

  * a 20 mv step of vctrl; the 2 ns before it hold the operating point
  let step_high = $vc + 0.02
  alter @vvc[pulse] = [ $vc $&step_high 2n 50p 50p 30n 60n ]
  tran 20p 22n 0 20p
  wrdata step_{$vc}.dat i(vmn) i(vmp)
  destroy $curplot
  alter @vvc[pulse] = [ $vc $vc 0 1n 1n 1n 2n ]
end

* headroom at the bottom of the supply and the rail, at the top of the control window
alter vsup dc=1.71
alter vrail dc=1.42
alter vvc dc=1.35
op
let ref_stack = 1.71 - v(vctrl) - abs(@m.xvtoi.xpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - abs(@m.xvtoi.xca.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let nbias_stack = 1.71 - abs(@m.xvtoi.xpna.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - abs(@m.xvtoi.xcna.msky130_fd_pr__pfet_01v8[vdsat]) - v(ring_nbias)
let pcopy_stack = 1.71 - abs(@m.xvtoi.xppa.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - abs(@m.xvtoi.xcpa.msky130_fd_pr__pfet_01v8[vdsat]) - v(xvtoi.nsink)
let psink_stack = v(ring_pbias) - @m.xvtoi.xnk.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let itune_stack = 1.71 - abs(@m.xvtoi.xpta.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - abs(@m.xvtoi.xcta.msky130_fd_pr__pfet_01v8[vdsat]) - v(itune)
let offset_stack = 1.71 - v(vref_filt) - abs(@m.xvtoi.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - abs(@m.xvtoi.xcb.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_bias_stack = v(xvtoi.vcas) - @m.xvtoi.xqn.msky130_fd_pr__nfet_01v8[vdsat]
let amplifier_tail = v(xvtoi.ta) - @m.xvtoi.xta.msky130_fd_pr__nfet_01v8[vdsat]
wrdata headroom.dat ref_stack nbias_stack pcopy_stack psink_stack itune_stack offset_stack cascode_bias_stack amplifier_tail
.endc
.end
