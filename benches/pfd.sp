pfd testbench

.include $ROOT/circuits/pfd.spice

.param fref = 75e6
.param edge = 80p
.param t0 = 3n
* a 10 gohm shunt from every node to ground lets the operating point's gmin stepping end in a
* few hundred iterations instead of about 1400; it leaks 0.18 na at 1.8 v
.options method=trap rshunt=1e10

* supplies, the zero-phase copy on its own for current
vpfd vpfd 0 {vdd}
vpfda vpfda 0 {vdd}
vbuf vbuf 0 {vdd}
vbufa vbufa 0 {vdd}
vload vload 0 {vdd}

* reference and feedback edges, feedback in step and 1 ns late
vref rsrc 0 pulse(0 {vdd} {t0} {edge} {edge} {0.5/fref-edge} {1/fref})
vfbl lsrc 0 pulse(0 {vdd} {t0+1n} {edge} {edge} {0.5/fref-edge} {1/fref})

* enable from the sequencer, released after 1 ns
venable ensrc 0 pwl(0 0 1n 0 1.1n {vdd})
ren ensrc en 5k

* zero phase
rra rsrc ra_in 2k
rfa rsrc fa_in 2k
xrba vbufa 0 ra_in ra refbuf
xfba vbufa 0 fa_in fa refbuf
xa vpfda 0 ra fa en upa upba dna dnba pfd

* feedback late
rrb rsrc rb_in 2k
rfb lsrc fb_in 2k
xrbb vbuf 0 rb_in rb refbuf
xfbb vbuf 0 fb_in fb refbuf
xb vpfd 0 rb fb en upb upbb dnb dnbb pfd

* pump loads, vctrl held mid-rail and sensed
xtail tail_nbias tail_nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
itail vload tail_nbias 10u
vmid vmid 0 {vdd/2}
vctrla vctrla 0 0.9
vctrlb vctrlb 0 0.9
vtrim2 trim2 0 {vdd}
ita vload ita 47u
itb vload itb 47u
xpa vload 0 upa upba dna dnba 0 0 trim2 ita tail_nbias 0 vmid vctrla pump
xpb vload 0 upb upbb dnb dnbb 0 0 trim2 itb tail_nbias 0 vmid vctrlb pump
cw_upa upa 0 10f ; wire load estimate
cw_upba upba 0 10f ; wire load estimate
cw_dna dna 0 10f ; wire load estimate
cw_dnba dnba 0 10f ; wire load estimate
cw_upb upb 0 10f ; wire load estimate
cw_upbb upbb 0 10f ; wire load estimate
cw_dnb dnb 0 10f ; wire load estimate
cw_dnbb dnbb 0 10f ; wire load estimate
cw_en en 0 5f ; wire load estimate

.tran 20p 31n

* second reference cycle, after the start-up edge
.csparam half = {vdd/2}
.csparam tw0 = {t0 + 1/fref - 2n}
.csparam tw1 = {t0 + 2/fref - 2n}

.control
set num_threads=1
run

* pulse widths, each case
let up_zero = -1
let dn_zero = -1
let up_late = -1
let dn_late = -1
meas tran up_zero trig v(upa) val=$&half rise=1 td=$&tw0 targ v(upa) val=$&half fall=1 td=$&tw0 > /dev/null
meas tran dn_zero trig v(dna) val=$&half rise=1 td=$&tw0 targ v(dna) val=$&half fall=1 td=$&tw0 > /dev/null
meas tran up_late trig v(upb) val=$&half rise=1 td=$&tw0 targ v(upb) val=$&half fall=1 td=$&tw0 > /dev/null
meas tran dn_late trig v(dnb) val=$&half rise=1 td=$&tw0 targ v(dnb) val=$&half fall=1 td=$&tw0 > /dev/null

* reset overlap, pair skew and input delay at zero phase
let up_rise = -1
let dn_rise = -1
let up_fall = -1
let upb_fall = -1
let dnb_fall = -1
let ref_rise = -1
let fb_rise = -1
meas tran up_rise when v(upa)=$&half rise=1 td=$&tw0 > /dev/null
meas tran dn_rise when v(dna)=$&half rise=1 td=$&tw0 > /dev/null
meas tran up_fall when v(upa)=$&half fall=1 td=$&tw0 > /dev/null
meas tran upb_fall when v(upba)=$&half fall=1 td=$&tw0 > /dev/null
meas tran dnb_fall when v(dnba)=$&half fall=1 td=$&tw0 > /dev/null
meas tran ref_rise when v(ra)=$&half rise=1 td=$&tw0 > /dev/null
meas tran fb_rise when v(fa)=$&half rise=1 td=$&tw0 > /dev/null

* charge over one cycle
let pfd_q = 0
let buf_q = 0
let zero_q = 1
let late_q = 0
meas tran zero_q integ i(vctrla) from=$&tw0 to=$&tw1 > /dev/null
meas tran late_q integ i(vctrlb) from=$&tw0 to=$&tw1 > /dev/null
meas tran pfd_q integ i(vpfda) from=$&tw0 to=$&tw1 > /dev/null
meas tran buf_q integ i(vbufa) from=$&tw0 to=$&tw1 > /dev/null

let ok = up_zero gt 0 and dn_zero gt 0 and up_late gt 0 and dn_late gt 0
let ok = ok and up_rise gt 0 and dn_rise gt 0 and up_fall gt 0 and upb_fall gt 0 and dnb_fall gt 0
let ok = ok and ref_rise gt 0 and fb_rise gt 0 and up_rise gt ref_rise and dn_rise gt fb_rise
let ok = ok and pfd_q lt 0 and buf_q lt 0 and zero_q lt 1 and late_q gt 0
if ok
  let up_width_ps = up_zero * 1e12
  let dn_width_ps = dn_zero * 1e12
  let up_width_late_ps = up_late * 1e12
  let dn_width_late_ps = dn_late * 1e12
  let reset_width_ps = (up_fall - max(up_rise, dn_rise)) * 1e12
  let up_skew_ps = (upb_fall - up_rise) * 1e12
  let dn_skew_ps = (dnb_fall - dn_rise) * 1e12
  let up_delay_ps = (up_rise - ref_rise) * 1e12
  let dn_delay_ps = (dn_rise - fb_rise) * 1e12
  let pfd_ua = -pfd_q * 75e6 * 1e6
  let refbuf_ua = -buf_q * 75e6 / 2 * 1e6
  echo "up_width_ps = $&up_width_ps"
  echo "dn_width_ps = $&dn_width_ps"
  echo "up_width_late_ps = $&up_width_late_ps"
  echo "dn_width_late_ps = $&dn_width_late_ps"
  echo "reset_width_ps = $&reset_width_ps"
  echo "up_skew_ps = $&up_skew_ps"
  echo "dn_skew_ps = $&dn_skew_ps"
  echo "up_delay_ps = $&up_delay_ps"
  echo "dn_delay_ps = $&dn_delay_ps"
  let zero_charge_fc = zero_q * 1e15
  let late_charge_fc = late_q * 1e15
  let static_offset_ps = 1000 * zero_charge_fc / (late_charge_fc - zero_charge_fc)
  echo "zero_charge_fc = $&zero_charge_fc"
  echo "late_charge_fc = $&late_charge_fc"
  echo "static_offset_ps = $&static_offset_ps"
  echo "pfd_ua = $&pfd_ua"
  echo "refbuf_ua = $&refbuf_ua"
else
  echo "pfd bench: a measurement failed"
end
.endc

.end
