headroom of the v-to-i and the ring on a lower rail, at the pump's upper limit and the top of the control window
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/ring_loads.spice
.include $ROOT/circuits/tuning.spice
.include $ROOT/circuits/oscillator.spice

* the tuning level and the ring share the rail, the ring's loads stay on vdd
vsup vdd 0 {vdd}
vrail rail 0 1.5
vtune_i rail vdd_tune 0
vring_i rail vdd_ring 0

ren rail en 5k
vvc vctrl 0 1.35
xpump_in itune itune 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5

* band 0, divide by 16, monitor enabled, divider held in reset
rb0 0 band0 2k
rb1 0 band1 2k
rb2 0 band2 2k
rrn 0 rn 5k
rm0 vdd m0 5k
rm1 vdd m1 5k
rm2 vdd m2 5k
rpre_en vdd pre_en 5k
xosc vdd vdd_tune vdd_ring 0 en vctrl tail_nbias vmid itune band0 band1 band2 rn m0 m1 m2 pre_en out clk_out fb mon oscillator

cclk clk_out 0 0.5p
xfbload vdd 0 vdd fb vdd fb_q dffr
cmon mon 0 5f

* the transient's kick; op ignores it, so op finds the stages' common switching threshold.
* 1.2 v lies below every rail of the sweep
.ic v(xosc.xring.n1)=1.2

.options method=trap rshunt=1e10
.control
set num_threads=1
set numdgt=9
set wr_singlescale
set wr_vecnames

foreach vc 1552 1350
  foreach mv 1300 1350 1400 1450 1500 1710
    alter vvc dc = $vc/1000
    alter vrail dc = $mv/1000
    op

    * v-to-i devices by their inner bsim4 instance
    let rail = v(rail)
    let vctrl = v(vctrl)
    let trip = v(xosc.xring.n1)
    let trip2 = v(xosc.xring.n2)
    let trip3 = v(xosc.xring.n3)
    let ring_pbias = v(xosc.ring_pbias)
    let ring_nbias = v(xosc.ring_nbias)
    let x = v(xosc.xtuning.xvtoi.x)
    let itune = v(itune)
    let i_tune_level = i(vtune_i)
    let i_ring_op = i(vring_i)
    let xdp_vgs = @m.xosc.xtuning.xvtoi.xdp.msky130_fd_pr__pfet_01v8[vgs]
    let xdp_vdsat = @m.xosc.xtuning.xvtoi.xdp.msky130_fd_pr__pfet_01v8[vdsat]
    let xdp_vds = @m.xosc.xtuning.xvtoi.xdp.msky130_fd_pr__pfet_01v8[vds]
    let xdp_id = @m.xosc.xtuning.xvtoi.xdp.msky130_fd_pr__pfet_01v8[id]
    let xnc_vdsat = @m.xosc.xtuning.xvtoi.xnc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let xnc_vds = @m.xosc.xtuning.xvtoi.xnc.msky130_fd_pr__nfet_01v8_lvt[vds]
    let xdn_vgs = @m.xosc.xtuning.xvtoi.xdn.msky130_fd_pr__nfet_01v8[vgs]
    let xdn_vdsat = @m.xosc.xtuning.xvtoi.xdn.msky130_fd_pr__nfet_01v8[vdsat]
    let xdn_vds = @m.xosc.xtuning.xvtoi.xdn.msky130_fd_pr__nfet_01v8[vds]
    let xdn_id = @m.xosc.xtuning.xvtoi.xdn.msky130_fd_pr__nfet_01v8[id]
    let xpn_vdsat = @m.xosc.xtuning.xvtoi.xpn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let xpn_vds = @m.xosc.xtuning.xvtoi.xpn.msky130_fd_pr__pfet_01v8_lvt[vds]
    let xpa_vdsat = @m.xosc.xtuning.xvtoi.xpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let xpa_vds = @m.xosc.xtuning.xvtoi.xpa.msky130_fd_pr__pfet_01v8_lvt[vds]
    let xpa_id = @m.xosc.xtuning.xvtoi.xpa.msky130_fd_pr__pfet_01v8_lvt[id]
    let xpr_vgs = @m.xosc.xtuning.xvtoi.xpr.msky130_fd_pr__pfet_01v8_lvt[vgs]
    let xnm_vdsat = @m.xosc.xtuning.xvtoi.xnm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let xnm_vds = @m.xosc.xtuning.xvtoi.xnm.msky130_fd_pr__nfet_01v8_lvt[vds]
    let xdr_vgs = @m.xosc.xtuning.xvtoi.xdr.msky130_fd_pr__nfet_01v8_lvt[vgs]
    let xpad_vdsat = @m.xosc.xtuning.xvtoi.xpad.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let xpad_vds = @m.xosc.xtuning.xvtoi.xpad.msky130_fd_pr__pfet_01v8_lvt[vds]
    let xnr_vgs = @m.xosc.xtuning.xvtoi.xnr.msky130_fd_pr__nfet_01v8_lvt[vgs]
    let xpac_vdsat = @m.xosc.xtuning.xvtoi.xpac.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let xpac_vds = @m.xosc.xtuning.xvtoi.xpac.msky130_fd_pr__pfet_01v8_lvt[vds]
    let xpat_vdsat = @m.xosc.xtuning.xvtoi.xpat.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let xpat_vds = @m.xosc.xtuning.xvtoi.xpat.msky130_fd_pr__pfet_01v8_lvt[vds]
    let pump_vgs = @m.xpump_in.msky130_fd_pr__nfet_01v8[vgs]
    let pump_id = @m.xpump_in.msky130_fd_pr__nfet_01v8[id]
    print rail vctrl trip trip2 trip3 ring_pbias ring_nbias x itune i_tune_level i_ring_op > op_v{$vc}_r{$mv}.txt
    print xdp_vgs xdp_vdsat xdp_vds xdp_id xnc_vdsat xnc_vds xdn_vgs xdn_vdsat xdn_vds xdn_id xpn_vdsat xpn_vds >> op_v{$vc}_r{$mv}.txt
    print xpa_vdsat xpa_vds xpa_id xpr_vgs xnm_vdsat xnm_vds xdr_vgs xpad_vdsat xpad_vds xnr_vgs xpac_vdsat xpac_vds >> op_v{$vc}_r{$mv}.txt
    print xpat_vdsat xpat_vds pump_vgs pump_id >> op_v{$vc}_r{$mv}.txt
    destroy $curplot

    * the running ring in band 0: 20 ns holds nine cycles at 0.46 ghz, the slowest met
    * (ss, -40 c, 1.30 v), and a 4 ps step gives 100 points a cycle up to 2.5 ghz
    tran 4p 20n 0 4p
    wrdata ring_v{$vc}_r{$mv}.dat v(xosc.xring.n1) v(xosc.xring.n2) v(xosc.xring.n3) v(xosc.xring.pv1) v(xosc.xring.pv2) v(xosc.xring.pv3) v(xosc.xring.nv1) v(xosc.xring.nv2) v(xosc.xring.nv3) i(vring_i)
    destroy $curplot
  end
end
.endc
.end
