oscillator's regulator with its doubler and bandgap at the corner: start-up, load steps, a stopped reference, rejection, loop gain and the ring's edge currents

vsup vdd 0 dc {vdd} ac 0
* the bandgap follows vdd, tone included
bbg vdd_bg 0 v=v(vdd)
vstep step 0 dc 1 pwl(0 0 20n 0 21n 1)
ben en 0 v=v(vdd_bg)*v(step)
xref vdd_bg 0 en vref bandgap
xldo vdd 0 en vboost vref vref_filt vreg ldo

* reference clock through the reference buffer, as in the pll, loaded by a flip-flop's clock
* input in place of the phase detector. clkon stops it in the long transient
vrefp refp 0 pulse(0 {vdd} 5n 100p 100p 6.5667n 13.3333n)
vclkon clkon 0 dc 1 pwl(0 1 5.5u 1 5.51u 0 7.5u 0 7.51u 1)
bclk refs 0 v=v(refp)*v(clkon)
rrefs refs ref_in 200
cwref ref_in 0 20f
xrefbuf vdd 0 ref_in ref refbuf
cwclk ref 0 10f
xpfdload vdd 0 vdd ref vdd pfd_q dffr
xboost vdd 0 en ref vboost_pump boost

* ngspice linearises a switched circuit at a standing clock, so the operating points and ac
* analyses take the doubler's averaged output instead: twice vdd less the drop that the long
* transient measured, behind 1/(2 f c) of the flying capacitors and the reservoir. the
* transients use the doubler itself
rpump vboost_pump vboost 1e-3
vdrop drop 0 dc 0.3
bavg avg 0 v=2*v(vdd)-v(drop)
ravg avg vboost 1e12
cavg vboost 0 20p

* the load behaves as a current; the tanh lets it fall to zero with vreg at start-up
vset set 0 dc 3 pwl(0 3 3u 3 3.01u 0.15 4u 0.15 4.01u 3)
von on 0 dc 1
bload vreg 0 i=1e-3*v(set)*v(on)*tanh(max(v(vreg),0)/0.1)

* the ring's edge currents in the last runs: three pulses a ring period, each a sixth of the
* period long at twice the average, which is how a three-stage starved ring draws its rail.
* the two ends are band 7 at vctrl = 0 at ss and band 0 at the pump's upper limit at ff and -40 c
vedge edge 0 dc 0 pulse(0 0 0 1n 1n 1n 2n)
bedge vreg 0 i=1e-3*v(edge)*tanh(max(v(vreg),0)/0.1)

* loop-gain probe, current side
iinj 0 xldo.fbin dc 0 ac 0

.nodeset v(vreg)=1.45 v(xldo.gate)=1.6 v(vboost)=3.3 v(vref)=1.23
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vnominal = @vsup[dc]

* start from en at the heavy end, steps to the light end and back, then the reference stops
* for 2 us and returns. the output step of 4 ns samples each of the doubler's half periods for
* the devices' stress files, and the 1 ns limit keeps the solution exact
tran 4n 9u 0 1n
wrdata long.dat v(en) v(vreg) v(set) v(clkon) v(vboost) v(xldo.gate)
linearize
wrdata stress_long.dat all
meas tran boosted avg v(vboost) from=4.5u to=5.5u
let dropped = 2*vnominal - boosted
alter vdrop dc=$&dropped
destroy all

* averaged doubler for the operating points and the ac analyses
alter rpump resistance=1e12
alter ravg resistance=3.3k

foreach load 0.15 3
  alter vset dc=$load
  alter @vset[pwl] = [ 0 $load 1 $load ]
  op
  let iload = 1e-3*$load
  wrdata op_{$load}.dat v(vreg) v(vref) i(vsup) iload v(vboost)
  wrdata stress_op_{$load}.dat all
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

* the ring's edge currents at both ends of its load, the averaged doubler in place: 0.15 ma at
* 120 mhz and 3 ma at 3.1 ghz, ten ring periods each
alter von dc=0
alter @vstep[pwl] = [ 0 1 1 1 ]
alter @vedge[pulse] = [ 0 0.3 0 50p 50p 1.289n 2.778n ]
tran 0.5n 90n 0 50p
wrdata ring_light.dat v(vreg) v(edge)
linearize
wrdata stress_ring_light.dat all
destroy all
alter @vedge[pulse] = [ 0 6 0 5p 5p 43.8p 107.5p ]
tran 20p 8n 0 2p
wrdata ring_heavy.dat v(vreg) v(edge)
linearize
wrdata stress_ring_heavy.dat all
destroy all
alter @vedge[pulse] = [ 0 0 0 1n 1n 1n 2n ]

* start from en at -40 c and the heavy end, with the doubler, then its loaded operating point
alter von dc=1
alter rpump resistance=1e-3
alter ravg resistance=1e12
alter @vclkon[pwl] = [ 0 1 1 1 ]
alter @vstep[pwl] = [ 0 0 20n 0 21n 1 ]
option temp=-40
tran 4n 4u 0 1n
wrdata cold.dat v(en) v(vreg) v(vboost)
linearize
wrdata stress_cold.dat all
destroy all
alter rpump resistance=1e12
alter ravg resistance=3.3k
alter @vstep[pwl] = [ 0 1 1 1 ]
op
wrdata op_cold.dat v(vreg) v(vref) i(vsup) v(vboost)
.endc
.end
