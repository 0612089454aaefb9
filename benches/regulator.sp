oscillator's regulator on the bandgap at the corner: rejection, loop gain, dropout, start-up and load steps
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
bload vreg 0 i=1e-3*v(set)*tanh(max(v(vreg),0)/0.1)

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
.endc
.end
