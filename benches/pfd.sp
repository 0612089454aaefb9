pfd testbench

.include $ROOT/circuits/pfd.spice

.param fref = 75e6
.param edge = 80p
.param t0 = 3n
.options method=trap

* supplies, the zero-phase copy on its own for current
vpfd vpfd 0 {vdd}
vpfda vpfda 0 {vdd}
vbuf vbuf 0 {vdd}
vbufa vbufa 0 {vdd}
vload vload 0 {vdd}

* reference and feedback edges, feedback in step, 1 ns late, 1 ns early and 50 ps late
vref rsrc 0 pulse(0 {vdd} {t0} {edge} {edge} {0.5/fref-edge} {1/fref})
vfbl lsrc 0 pulse(0 {vdd} {t0+1n} {edge} {edge} {0.5/fref-edge} {1/fref})
vfbe esrc 0 pulse(0 {vdd} {t0-1n} {edge} {edge} {0.5/fref-edge} {1/fref})
vfbs ssrc 0 pulse(0 {vdd} {t0+50p} {edge} {edge} {0.5/fref-edge} {1/fref})

* enable from the sequencer, released after 1 ns
venable ensrc 0 pwl(0 0 1n 0 1.1n {vdd})
ren ensrc en 5k
rdis 0 dis 5k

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

* feedback early
rrc rsrc rc_in 2k
rfc esrc fc_in 2k
xrbc vbuf 0 rc_in rc refbuf
xfbc vbuf 0 fc_in fc refbuf
xc vpfd 0 rc fc en upc upbc dnc dnbc pfd

* feedback 50 ps late, for the dead zone
rre rsrc re_in 2k
rfe ssrc fe_in 2k
xrbe vbuf 0 re_in re refbuf
xfbe vbuf 0 fe_in fe refbuf
xe vpfd 0 re fe en upe upbe dne dnbe pfd

* held off, feedback late
rrd rsrc rd_in 2k
rfd lsrc fd_in 2k
xrbd vbuf 0 rd_in rd refbuf
xfbd vbuf 0 fd_in fd refbuf
xd vpfd 0 rd fd dis upd upbd dnd dnbd pfd

* pump loads, vctrl held mid-rail, all but the disabled one sensed
xtail tail_nbias tail_nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
itail vload tail_nbias 10u
vmid vmid 0 {vdd/2}
vctrl vctrl 0 0.9
vctrla vctrla 0 0.9
vctrlb vctrlb 0 0.9
vctrle vctrle 0 0.9
vtrim2 trim2 0 {vdd}
ita vload ita 47u
itb vload itb 47u
itc vload itc 47u
itd vload itd 47u
ite vload ite 47u
xpa vload 0 upa upba dna dnba 0 0 trim2 ita tail_nbias 0 vmid vctrla pump
xpb vload 0 upb upbb dnb dnbb 0 0 trim2 itb tail_nbias 0 vmid vctrlb pump
xpc vload 0 upc upbc dnc dnbc 0 0 trim2 itc tail_nbias 0 vmid vctrl pump
xpd vload 0 upd upbd dnd dnbd 0 0 trim2 itd tail_nbias 0 vmid vctrl pump
xpe vload 0 upe upbe dne dnbe 0 0 trim2 ite tail_nbias 0 vmid vctrle pump
cw_upa upa 0 10f ; wire load estimate
cw_upba upba 0 10f ; wire load estimate
cw_dna dna 0 10f ; wire load estimate
cw_dnba dnba 0 10f ; wire load estimate
cw_upb upb 0 10f ; wire load estimate
cw_upbb upbb 0 10f ; wire load estimate
cw_dnb dnb 0 10f ; wire load estimate
cw_dnbb dnbb 0 10f ; wire load estimate
cw_upc upc 0 10f ; wire load estimate
cw_upbc upbc 0 10f ; wire load estimate
cw_dnc dnc 0 10f ; wire load estimate
cw_dnbc dnbc 0 10f ; wire load estimate
cw_upd upd 0 10f ; wire load estimate
cw_upbd upbd 0 10f ; wire load estimate
cw_dnd dnd 0 10f ; wire load estimate
cw_dnbd dnbd 0 10f ; wire load estimate
cw_upe upe 0 10f ; wire load estimate
cw_upbe upbe 0 10f ; wire load estimate
cw_dne dne 0 10f ; wire load estimate
cw_dnbe dnbe 0 10f ; wire load estimate
cw_en en 0 5f ; wire load estimate

.tran 20p 58n

* third reference cycle, after the start-up edge
.csparam half = {vdd/2}
.csparam tw0 = {t0 + 2/fref - 2n}
.csparam tw1 = {t0 + 3/fref - 2n}

.control
run

* pulse widths, each case
let up_zero = -1
let dn_zero = -1
let up_late = -1
let dn_late = -1
let up_early = -1
let dn_early = -1
meas tran up_zero trig v(upa) val=$&half rise=1 td=$&tw0 targ v(upa) val=$&half fall=1 td=$&tw0 > /dev/null
meas tran dn_zero trig v(dna) val=$&half rise=1 td=$&tw0 targ v(dna) val=$&half fall=1 td=$&tw0 > /dev/null
meas tran up_late trig v(upb) val=$&half rise=1 td=$&tw0 targ v(upb) val=$&half fall=1 td=$&tw0 > /dev/null
meas tran dn_late trig v(dnb) val=$&half rise=1 td=$&tw0 targ v(dnb) val=$&half fall=1 td=$&tw0 > /dev/null
meas tran up_early trig v(upc) val=$&half rise=1 td=$&tw0 targ v(upc) val=$&half fall=1 td=$&tw0 > /dev/null
meas tran dn_early trig v(dnc) val=$&half rise=1 td=$&tw0 targ v(dnc) val=$&half fall=1 td=$&tw0 > /dev/null

* reset overlap and pair skew at zero phase
let up_rise = -1
let dn_rise = -1
let up_fall = -1
let upb_fall = -1
let dnb_fall = -1
meas tran up_rise when v(upa)=$&half rise=1 td=$&tw0 > /dev/null
meas tran dn_rise when v(dna)=$&half rise=1 td=$&tw0 > /dev/null
meas tran up_fall when v(upa)=$&half fall=1 td=$&tw0 > /dev/null
meas tran upb_fall when v(upba)=$&half fall=1 td=$&tw0 > /dev/null
meas tran dnb_fall when v(dnba)=$&half fall=1 td=$&tw0 > /dev/null

* disabled copy
let held_up = 10
let held_dn = 10
meas tran held_up max v(upd) from=$&tw0 to=$&tw1 > /dev/null
meas tran held_dn max v(dnd) from=$&tw0 to=$&tw1 > /dev/null

* charge over one cycle
let pfd_q = 0
let buf_q = 0
let zero_q = 1
let late_q = 0
let small_q = 1
meas tran zero_q integ i(vctrla) from=$&tw0 to=$&tw1 > /dev/null
meas tran late_q integ i(vctrlb) from=$&tw0 to=$&tw1 > /dev/null
meas tran small_q integ i(vctrle) from=$&tw0 to=$&tw1 > /dev/null
meas tran pfd_q integ i(vpfda) from=$&tw0 to=$&tw1 > /dev/null
meas tran buf_q integ i(vbufa) from=$&tw0 to=$&tw1 > /dev/null

let ok = up_zero gt 0 and dn_zero gt 0 and up_late gt 0 and dn_late gt 0 and up_early gt 0 and dn_early gt 0
let ok = ok and up_rise gt 0 and dn_rise gt 0 and up_fall gt 0 and upb_fall gt 0 and dnb_fall gt 0
let ok = ok and held_up lt 10 and held_dn lt 10 and pfd_q lt 0 and buf_q lt 0 and zero_q lt 1 and late_q gt 0 and small_q lt 1
if ok
  let up_width_ps = up_zero * 1e12
  let dn_width_ps = dn_zero * 1e12
  let up_width_late_ps = up_late * 1e12
  let dn_width_late_ps = dn_late * 1e12
  let up_width_early_ps = up_early * 1e12
  let dn_width_early_ps = dn_early * 1e12
  let reset_width_ps = (up_fall - max(up_rise, dn_rise)) * 1e12
  let up_skew_ps = (upb_fall - up_rise) * 1e12
  let dn_skew_ps = (dnb_fall - dn_rise) * 1e12
  let held_peak_v = max(held_up, held_dn)
  let pfd_ua = -pfd_q * 75e6 * 1e6
  let refbuf_ua = -buf_q * 75e6 / 2 * 1e6
  echo "up_width_ps = $&up_width_ps"
  echo "dn_width_ps = $&dn_width_ps"
  echo "up_width_late_ps = $&up_width_late_ps"
  echo "dn_width_late_ps = $&dn_width_late_ps"
  echo "up_width_early_ps = $&up_width_early_ps"
  echo "dn_width_early_ps = $&dn_width_early_ps"
  echo "reset_width_ps = $&reset_width_ps"
  echo "up_skew_ps = $&up_skew_ps"
  echo "dn_skew_ps = $&dn_skew_ps"
  echo "held_peak_v = $&held_peak_v"
  let zero_charge_fc = zero_q * 1e15
  let late_charge_fc = late_q * 1e15
  let static_offset_ps = 1000 * zero_charge_fc / (late_charge_fc - zero_charge_fc)
  echo "zero_charge_fc = $&zero_charge_fc"
  echo "late_charge_fc = $&late_charge_fc"
  let small_phase_gain_pct = 100 * (small_q - zero_q) / (0.05 * (late_q - zero_q))
  echo "static_offset_ps = $&static_offset_ps"
  echo "small_phase_gain_pct = $&small_phase_gain_pct"
  echo "pfd_ua = $&pfd_ua"
  echo "refbuf_ua = $&refbuf_ua"
else
  echo "pfd bench: a measurement failed"
end
.endc

.end
