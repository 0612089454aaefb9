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

* wires between the blocks
cw_out out 0 15f ; wire load estimate
cw_ring_pbias ring_pbias 0 10f ; wire load estimate
cw_ring_nbias ring_nbias 0 10f ; wire load estimate
cw_itune itune 0 5f ; wire load estimate
cw_tail_nbias tail_nbias 0 10f ; wire load estimate

* the ring would sit at its metastable point without a kick
* the kick starts out low, so the tspc stages begin in precharge. with their clock held
* high their evaluate nodes rest on gmin at ss and -40 c, and the operating point failed there
.ic v(xring.n1)={vdd}

.options method=trap
.control
op
let vsup = v(vdd)
let i_bias_ua = i(vbias_i)*1e6
let i_vtoi_ua = i(vvtoi_i)*1e6
print i_bias_ua i_vtoi_ua

* values kept across runs live in the constants plot and are set by element
setplot const
let vs = op1.vsup
destroy op1

* window and step follow the expected period; slot k holds vctrl = 0.15 k,
* ratio is f(vctrl)/f(0.9 v), guessed here and then taken from the last band
let ratio = vector(11)
let ratio[0] = 0.3
let ratio[2] = 0.5
let ratio[3] = 0.68
let ratio[4] = 0.79
let ratio[5] = 0.9
let ratio[6] = 1
let ratio[7] = 1.09
let ratio[8] = 1.17
let ratio[9] = 1.25
let ratio[10] = 1.33
let fmid = vector(2)
let f0 = vector(2)
let fmid[0] = 1.65e9
let f0[0] = 1.65e9

foreach b 0 1 2 3 4 5 6 7
  let bit0 = $b - 2*floor($b/2)
  let bit1 = floor($b/2) - 2*floor($b/4)
  let bit2 = floor($b/4)
  alter vb0 dc = bit0*vs
  alter vb1 dc = bit1*vs
  alter vb2 dc = bit2*vs

  * band c grows by about 0.47 c0 a step; 0.9 v goes first and sets the band
  let fmid[0] = f0[0]/(1 + 0.47*$b)
  foreach mv 0900 0000 0450 0750 1050 1350 1500
    let vc = $mv/1000
    let slot = $mv/150
    alter vvc dc = vc
    let fest = fmid[0]*ratio[slot]
    let fast = 1.05*fest
    let slow = 0.95*fest
    if $b = 0
      let fast = 1.15*fest
      let slow = 0.85*fest
      if $mv = 900
        let fast = 1.4*fest
        let slow = 0.75*fest
      end
    end
    if $b > 0
      if $mv = 900
        let fast = 1.12*fest
        let slow = 0.85*fest
      end
    end

    * 10 cycles for frequency, of which the reader skips the first two; the
    * two ends only count edges, so they take 30 points a cycle and hold fb's
    * start-up edge and three more at 16 cycles apart
    let cycles = 10
    let points = 48
    if ($mv = 0 | $mv = 1500)
      let cycles = 60
      let points = 30
    end
    let tmax = 1/(points*fast)
    let tstop = cycles/slow
    tran $&tmax $&tstop 0 $&tmax
    let th = vs/2
    let ta = 0
    let tb = 0
    meas tran ta when v(out)=$&th rise=2 > /dev/null
    meas tran tb when v(out)=$&th rise=9 > /dev/null

    * an end run slower than its guess holds too few fb edges, so it runs
    * again for its cycles at the frequency it measured
    if ($mv = 0 | $mv = 1500)
      if tb > ta
        let fend = 7/(tb - ta)
        if tstop*fend < 1.05*cycles
          let tstop = 1.1*cycles/fend
          let tmax = 1/(points*fend)
          set short = "$curplot"
          tran $&tmax $&tstop 0 $&tmax
          destroy $short
        end
      end
    end
    set wr_singlescale
    set wr_vecnames
    wrdata ring_b{$b}_v{$mv}.dat v(out) v(fb)

    * measured frequency for the next windows
    let th = vs/2
    let ta = 0
    let tb = 0
    meas tran ta when v(out)=$&th rise=2 > /dev/null
    meas tran tb when v(out)=$&th rise=9 > /dev/null
    if tb > ta
      let fnow = 7/(tb - ta)
      if $mv = 900
        let fmid[0] = fnow
        if $b = 0
          let f0[0] = fnow
        end
      end
      let ratio[slot] = fnow/fmid[0]
    end
    if ($b = 0 & $mv = 900)
      let tfrom = 3/fmid[0]
      meas tran i_ring_avg avg i(vring_i) from=$&tfrom to=$&tstop > /dev/null
      let i_ring_ma = i_ring_avg*1e3
      print i_ring_ma
    end
    destroy $curplot
    setplot const
  end
end
.endc
.end
