pump testbench

.param itune = 47u
.csparam itune_a = {itune}
* a 10 gohm shunt from every node to ground lets the operating point's gmin stepping end in a
* few hundred iterations instead of about 1400; it leaks 0.18 na at 1.8 v
.options method=trap rshunt=1e10

* supplies, the idle copy has its own for current
vload vload 0 {vdd}
vpump vpump 0 {vdd}

* bias as the bias block and v-to-i deliver it
itail vload tail_nbias 10u
xtail tail_nbias tail_nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rmid_hi vload vmid 50k
rmid_lo vmid 0 50k

* static controls through the logic's output resistance
rhi vload hi 5k
rlo lo 0 5k

* vctrl held by a swept source, one sense source per copy
vctrl vctrl 0 0.9
vsu vctrl cu 0
vsd vctrl cd 0
vsi vctrl ci 0

* trim code of the up-only copy, 4 for the sweep, then codes 0 to 7 in turn in the transient
vcode0 code0src 0 pwl(0 0 0.35u 0 0.36u {vdd} 0.7u {vdd} 0.71u 0 1.05u 0 1.06u {vdd} 1.4u {vdd} 1.41u 0
+ 1.75u 0 1.76u {vdd} 2.1u {vdd} 2.11u 0 2.45u 0 2.46u {vdd})
vcode1 code1src 0 pwl(0 0 0.7u 0 0.71u {vdd} 1.4u {vdd} 1.41u 0 2.1u 0 2.11u {vdd})
vcode2 code2src 0 pwl(0 {vdd} 0.01u {vdd} 0.02u 0 1.4u 0 1.41u {vdd})
rcode0 code0src code0 5k
rcode1 code1src code1 5k
rcode2 code2src code2 5k

* up only, down only and both idle
iu vload itu {itune}
id vload itd {itune}
ii vload iti {itune}
xu vload 0 hi lo lo hi code0 code1 code2 itu tail_nbias lo vmid cu pump
xd vload 0 lo hi hi lo lo lo hi itd tail_nbias lo vmid cd pump
xi vpump 0 lo hi lo hi lo lo hi iti tail_nbias lo vmid ci pump

* pin mode into the loop filter, from an empty filter, with the buffer's current sensed
ip vload itp {itune}
vpin pinsrc 0 pwl(0 0 100n 0 150n {vdd})
rpin pinsrc pin 5k
xp vload 0 lo hi lo hi lo lo hi itp tail_nbias pin vmid vp_out pump
vsp vp_out vp 0
xf vp 0 filter
.ic v(vp)=0 v(xf.z)=0

cw_itu itu 0 10f ; wire load estimate
cw_itd itd 0 10f ; wire load estimate
cw_iti iti 0 10f ; wire load estimate
cw_itp itp 0 10f ; wire load estimate
cw_vmid vmid 0 10f ; wire load estimate
cw_pin pin 0 5f ; wire load estimate
cw_vp vp 0 20f ; wire load estimate

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* currents against vctrl
dc vctrl 0 1.8 0.02
let iup = -i(vsu)
let idn = i(vsd)
let offset = v(xi.idle) - v(vctrl)
let supply = -i(vpump)
wrdata pump_curve.txt iup idn
let iu_045 = 0
let iu_090 = 0
let iu_135 = 0
let id_045 = 0
let id_090 = 0
let id_135 = 0
let idle_current = 0
meas dc iu_045 find iup at=0.45 > /dev/null
meas dc iu_090 find iup at=0.9 > /dev/null
meas dc iu_135 find iup at=1.35 > /dev/null
meas dc id_045 find idn at=0.45 > /dev/null
meas dc id_090 find idn at=0.9 > /dev/null
meas dc id_135 find idn at=1.35 > /dev/null
meas dc idle_current find supply at=0.9 > /dev/null
let up_ratio = iup / iu_090
let dn_ratio = idn / id_090
let v_top = 0
let v_bottom = 9
meas dc v_top when up_ratio=0.9 fall=last > /dev/null
meas dc v_bottom when dn_ratio=0.9 rise=1 > /dev/null
let off_high = 1
let off_low = -1
meas dc off_high max offset from=0.45 to=1.35 > /dev/null
meas dc off_low min offset from=0.45 to=1.35 > /dev/null

* pin mode from an empty filter
tran 5n 3u
let pin_v = 0
let vmid_v = 0
let pin_settle = 0
meas tran pin_v find v(vp) at=2.9u > /dev/null
meas tran vmid_v find v(vmid) at=2.9u > /dev/null

* trim codes 0 to 7 at 0.9 v, each at the end of its 0.35 us
let iu0_tran = 0
let iu1_tran = 0
let iu2_tran = 0
let iu3_tran = 0
let iu4_tran = 0
let iu5_tran = 0
let iu6_tran = 0
let iu7_tran = 0
meas tran iu0_tran find i(vsu) at=0.34u > /dev/null
meas tran iu1_tran find i(vsu) at=0.69u > /dev/null
meas tran iu2_tran find i(vsu) at=1.04u > /dev/null
meas tran iu3_tran find i(vsu) at=1.39u > /dev/null
meas tran iu4_tran find i(vsu) at=1.74u > /dev/null
meas tran iu5_tran find i(vsu) at=2.09u > /dev/null
meas tran iu6_tran find i(vsu) at=2.44u > /dev/null
meas tran iu7_tran find i(vsu) at=2.79u > /dev/null

* buffer current against vctrl while pin pulls it to vmid
wrdata pin_tran.txt v(vp) i(vsp)

* pin settling time to 10 mv
let target = pin_v - 0.01
meas tran pin_settle when v(vp)=$&target rise=1 > /dev/null

let ok = dc1.iu_045 gt 0 and dc1.iu_090 gt 0 and dc1.iu_135 gt 0 and dc1.id_045 gt 0 and dc1.id_090 gt 0 and dc1.id_135 gt 0
let ok = ok and iu0_tran lt 0 and iu1_tran lt 0 and iu2_tran lt 0 and iu3_tran lt 0
let ok = ok and iu4_tran lt 0 and iu5_tran lt 0 and iu6_tran lt 0 and iu7_tran lt 0 and dc1.idle_current gt 0
let ok = ok and dc1.v_top gt 0 and dc1.v_bottom lt 9 and dc1.off_high lt 1 and dc1.off_low gt -1
let ok = ok and pin_v gt 0 and vmid_v gt 0 and pin_settle gt 0
if ok
  let i_up_ua = dc1.iu_090 * 1e6
  let i_dn_ua = dc1.id_090 * 1e6
  let i_up_ua_0v45 = dc1.iu_045 * 1e6
  let i_dn_ua_0v45 = dc1.id_045 * 1e6
  let i_up_ua_1v35 = dc1.iu_135 * 1e6
  let i_dn_ua_1v35 = dc1.id_135 * 1e6
  let mismatch_pct_0v45 = 200 * (dc1.iu_045 - dc1.id_045) / (dc1.iu_045 + dc1.id_045)
  let mismatch_pct_0v9 = 200 * (dc1.iu_090 - dc1.id_090) / (dc1.iu_090 + dc1.id_090)
  let mismatch_pct_1v35 = 200 * (dc1.iu_135 - dc1.id_135) / (dc1.iu_135 + dc1.id_135)
  let mismatch_pct_max = max(abs(mismatch_pct_0v45), max(abs(mismatch_pct_0v9), abs(mismatch_pct_1v35)))
  let icp_ratio_pct = 100 * dc1.iu_090 / itune_a
  let trim_min_pct = 100 * iu0_tran / iu4_tran
  let trim_max_pct = 100 * iu7_tran / iu4_tran
  let trim_1_pct = 100 * iu1_tran / iu4_tran
  let trim_2_pct = 100 * iu2_tran / iu4_tran
  let trim_3_pct = 100 * iu3_tran / iu4_tran
  let trim_5_pct = 100 * iu5_tran / iu4_tran
  let trim_6_pct = 100 * iu6_tran / iu4_tran
  let v_top_v = dc1.v_top
  let v_bottom_v = dc1.v_bottom
  let idle_offset_mv = 1000 * max(dc1.off_high, -dc1.off_low)
  let vctrl_pin_v = pin_v
  let pin_error_mv = 1000 * (pin_v - vmid_v)
  let pin_settle_ns = (pin_settle - 150n) * 1e9
  let pump_ua = dc1.idle_current * 1e6
  echo "i_up_ua = $&i_up_ua"
  echo "i_dn_ua = $&i_dn_ua"
  echo "i_up_ua_0v45 = $&i_up_ua_0v45"
  echo "i_dn_ua_0v45 = $&i_dn_ua_0v45"
  echo "i_up_ua_1v35 = $&i_up_ua_1v35"
  echo "i_dn_ua_1v35 = $&i_dn_ua_1v35"
  echo "mismatch_pct_0v45 = $&mismatch_pct_0v45"
  echo "mismatch_pct_0v9 = $&mismatch_pct_0v9"
  echo "mismatch_pct_1v35 = $&mismatch_pct_1v35"
  echo "mismatch_pct_max = $&mismatch_pct_max"
  echo "icp_ratio_pct = $&icp_ratio_pct"
  echo "trim_min_pct = $&trim_min_pct"
  echo "trim_max_pct = $&trim_max_pct"
  echo "trim_1_pct = $&trim_1_pct"
  echo "trim_2_pct = $&trim_2_pct"
  echo "trim_3_pct = $&trim_3_pct"
  echo "trim_5_pct = $&trim_5_pct"
  echo "trim_6_pct = $&trim_6_pct"
  echo "v_top_v = $&v_top_v"
  echo "v_bottom_v = $&v_bottom_v"
  echo "idle_offset_mv = $&idle_offset_mv"
  echo "vctrl_pin_v = $&vctrl_pin_v"
  echo "pin_error_mv = $&pin_error_mv"
  echo "pin_settle_ns = $&pin_settle_ns"
  echo "pump_ua = $&pump_ua"
else
  echo "pump bench: a measurement failed"
end
.endc

.end
