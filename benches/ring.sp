ring oscillator with v-to-i and bias, eight bands over the vctrl range
.include $ROOT/circuits/divider.spice

vsup vdd 0 {vdd}
vbias_i vdd vdd_bias 0
vvtoi_i vdd vdd_vtoi 0
vring_i vdd vdd_ring 0

* bias and v-to-i
ven en_src 0 {vdd}
ren en_src en 5k
xbias vdd_bias 0 en tail_nbias tail_pbias vmid bias
vvc vctrl_src 0 0.9
rvc vctrl_src vctrl 5k
xvtoi vdd_vtoi 0 vctrl tail_nbias ring_pbias ring_nbias itune vtoi
xpump_in itune itune 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5

* ring and band select
vb0 band0_src 0 0
vb1 band1_src 0 0
vb2 band2_src 0 0
rb0 band0_src band0 2k
rb1 band1_src band1 2k
rb2 band2_src band2 2k
xring vdd_ring 0 ring_pbias ring_nbias band0 band1 band2 out ring

* loads on out
xoutbuf vdd 0 out clk_out outbuf
cclk clk_out 0 0.5p
vrn rn_src 0 {vdd}
rrn rn_src rn 5k
rm0 vdd m0 5k
rm1 vdd m1 5k
rm2 vdd m2 5k
xdiv vdd 0 out rn m0 m1 m2 fb divider
cfb fb 0 5f
rpre_en vdd pre_en 5k
xpre vdd 0 out pre_en pre_out prescaler
cpre pre_out 0 5f

* the ring would sit at its metastable point without a kick
.ic v(xring.n1)=0

.options method=trap
.control
op
let vs = v(vdd)
let i_bias_ua = -i(vbias_i)*1e6
let i_vtoi_ua = -i(vvtoi_i)*1e6
print i_bias_ua i_vtoi_ua
destroy all

* step and window from a rough band plan: 1.65 ghz at band 0, mid-rail,
* c rising 0.47 c0 a band, f about i^0.7; 1.3x margin on the step for ff,
* 0.7x on the window for ss
foreach b 0 1 2 3 4 5 6 7
  let bit0 = $b - 2*floor($b/2)
  let bit1 = floor($b/2) - 2*floor($b/4)
  let bit2 = floor($b/4)
  alter vb0 dc = bit0*vs
  alter vb1 dc = bit1*vs
  alter vb2 dc = bit2*vs
  foreach mv 0000 0300 0450 0600 0750 0900 1050 1200 1350 1500
    let vc = $mv/1000
    alter vvc dc = vc
    let fest = 1.65e9/(1 + 0.47*$b) * ((vc + 0.3)/1.2)^0.7
    let cycles = 16
    if ($mv = 0 | $mv = 1500)
      let cycles = 90
    end
    let tmax = 1/(65*fest)
    let tstart = 8/(0.7*fest)
    let tstop = tstart + cycles/(0.7*fest)
    tran $&tmax $&tstop $&tstart $&tmax
    set wr_singlescale
    set wr_vecnames
    wrdata ring_b{$b}_v{$mv}.dat v(out) v(fb)
    if ($b = 0 & $mv = 900)
      meas tran i_ring_avg avg i(vring_i) from=$&tstart to=$&tstop
      let i_ring_ma = -i_ring_avg*1e3
      print i_ring_ma
    end
    destroy all
  end
end
.endc
.end
