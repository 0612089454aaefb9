oscillator's regulator on the bandgap at the corner: rejection, loop gain, dropout, start-up, load steps and the ring's edges
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/ring_loads.spice
.include $ROOT/circuits/tuning.spice
.include $ROOT/circuits/oscillator.spice

vsup vdd 0 dc {vdd} ac 0
* the bandgap follows vdd, tone included, except in the dropout sweep, where it holds the
* corner's supply so that the sweep finds the regulator's dropout rather than the reference's
vfollow follow 0 dc 1
bbg vdd_bg 0 v=v(vdd)*v(follow)+{vdd}*(1-v(follow))
vstep step 0 dc 1 pwl(0 0 20n 0 21n 1)
ben en 0 v=v(vdd)*v(step)
xref vdd_bg 0 en vref bandgap
xldo vdd 0 en vref vreg ldo

* the ring's load follows vctrl and behaves as a current; the tanh lets it fall to zero
* with vreg at start-up, where an ideal current source would pull vreg below ground
vset set 0 dc 9 pwl(0 9 2500n 9 2510n 0.6 3500n 0.6 3510n 9)
von on 0 dc 1
bload vreg 0 i=1e-3*v(set)*v(on)*tanh(max(v(vreg),0)/0.1)

* the oscillator, band 0 at the top of the control window, divider held in reset.
* its two supply pins hang from vreg on 1 gohm, a few nanoamps, in every analysis but the
* last, which closes the feed. the loads and the enable have their own source at vdd, so
* that vsup still meters the regulator and the reference alone
rfeed vreg osc_rail 1e9
vtune_i osc_rail vdd_tune 0
vring_i osc_rail vdd_ring 0
vloads vdd_loads 0 {vdd}
ren vdd_loads osc_en 5k
vvc vctrl_src 0 1.35
rvc vctrl_src vctrl 5k
xpump_in itune itune 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5
rb0 0 band0 2k
rb1 0 band1 2k
rb2 0 band2 2k
rrn 0 rn 5k
rm0 vdd_loads m0 5k
rm1 vdd_loads m1 5k
rm2 vdd_loads m2 5k
rpre_en vdd_loads pre_en 5k
xosc vdd_loads vdd_tune vdd_ring 0 osc_en vctrl tail_nbias vmid itune band0 band1 band2 rn m0 m1 m2 pre_en out clk_out fb mon oscillator
cclk clk_out 0 0.5p
xfbload vdd_loads 0 vdd_loads fb vdd_loads fb_q dffr
cmon mon 0 5f

* the ring's kick, below vreg
.ic v(xosc.xring.n1)=1.2

* loop-gain probe, current side
iinj 0 xldo.fbin dc 0 ac 0

* the operating point starts near regulation, with the gate high; start-up is judged by the transient
.nodeset v(vreg)=1.3 v(xldo.gate)=1.5
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vnominal = @vsup[dc]

* light and heavy ends of the load
foreach load 0.6 9
  alter vset dc=$load
  op
  let iload = 1e-3*$load
  wrdata op_{$load}.dat v(vreg) v(vref) i(vsup) iload
  destroy $curplot

  * loop gain by the double injection at fb
  alter v.xldo.vbreak acmag=1
  ac dec 40 1k 1g
  let fb_re = real(v(xldo.fb))
  let fb_im = imag(v(xldo.fb))
  let fbin_re = real(v(xldo.fbin))
  let fbin_im = imag(v(xldo.fbin))
  let probe_re = real(i(v.xldo.vbreak))
  let probe_im = imag(i(v.xldo.vbreak))
  wrdata loop_v_{$load}.dat fb_re fb_im fbin_re fbin_im probe_re probe_im
  destroy $curplot
  alter v.xldo.vbreak acmag=0
  alter iinj acmag=1
  ac dec 40 1k 1g
  let fb_re = real(v(xldo.fb))
  let fb_im = imag(v(xldo.fb))
  let fbin_re = real(v(xldo.fbin))
  let fbin_im = imag(v(xldo.fbin))
  let probe_re = real(i(v.xldo.vbreak))
  let probe_im = imag(i(v.xldo.vbreak))
  wrdata loop_i_{$load}.dat fb_re fb_im fbin_re fbin_im probe_re probe_im
  destroy $curplot
  alter iinj acmag=0

  * rejection of a tone on vdd
  alter vsup acmag=1
  ac dec 40 1k 100meg
  wrdata tone_{$load}.dat vm(vreg)
  destroy $curplot
  alter vsup acmag=0
end

* dropout at the heaviest load
alter vset dc=9
alter vfollow dc=0
dc vsup 1.2 $&vnominal 0.005
wrdata dropout.dat v(vreg) v(vref)
destroy $curplot
alter vfollow dc=1
alter vsup dc=$&vnominal

* start-up from en at 20 ns with the heavy load on, then steps to the light end and back
tran 1n 4500n 0 1n
wrdata steps.dat v(en) v(vreg) v(set)
destroy $curplot

* the ring on vreg, the regulator on from the start and the behavioural load off.
* 35 ps steps give about 36 points a cycle at 800 mhz, and 50 ns hold about 40 cycles
alter @vstep[pwl] = [ 0 1 1u 1 ]
alter von dc=0
alter rfeed resistance=1e-3
tran 35p 50n 0 35p
let i_osc = i(vtune_i) + i(vring_i)
wrdata ring.dat v(vreg) v(out) i_osc
.endc
.end
