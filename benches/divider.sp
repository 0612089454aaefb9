divider and prescaler testbench

.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/ring_loads.spice

.param fin = 1.2e9
.param edge = 50p

vsup vdd 0 {vdd}

* ring output, the ring's own output inverter size
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fin - edge} {1/fin})
xdrv_p ring clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrv_n ring clk 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* controls from the logic, through its output resistance
vrn rnsrc 0 pwl(0 0 0.3n 0 0.4n {vdd})
rrn rnsrc rn 5k
ren rnsrc en 10k
rhi vdd m7 10k
rlo mlo 0 10k

* the ring output's loads and wires as the pll has them, dividing by 16, with the phase detector's
* flip-flop on fb7 and the logic's input on mon
xloads vdd 0 ring rn m7 m7 m7 en clk_out fb7 mon ring_loads
cload clk_out 0 0.5p
xl7 vdd 0 vdd fb7 vdd fq7 dffr
cmon mon 0 5f

* a second divider set to 8 on the same ring output, an extra load that checks the shortest count
xd3 vdd 0 ring rn m7 m7 mlo fb3 divider
xl3 vdd 0 vdd fb3 vdd fq3 dffr
cw_fb3 fb3 0 15f ; as the divider's fb wire

* a 10 gohm shunt from every node to ground lets the operating point's gmin stepping end in a
* few hundred iterations instead of about 1400; it leaks 0.18 na at 1.8 v
.options method=trap rshunt=1e10 noinit

.control
set num_threads=1

* operating point with rn and en low and the clock stopped
op
let vsup = v(vdd)
let vh = vsup / 2
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup
set half = "$&vh"
set lo10 = "$&vlo"
set hi90 = "$&vhi"

* one run at 1200 mhz: rn and en rise at 0.35 ns, then fb7 and mon need 28 cycles for two edges
alterparam fin = 1200e6
reset
let tstop = 0.5e-9 + 28 / 1200e6
let tstep = 1 / (50 * 1200e6)
tran $&tstep $&tstop

* fb7 must divide by 16, fb3 by 8 and mon by 16 over one period from the first edge after reset;
* rising edges are counted first, so that no measure is asked for an edge that never came
let npt = length(time)
let xr = v(ring) gt $half
let x7 = v(fb7) gt $half
let x3 = v(fb3) gt $half
let xp = v(mon) gt $half
let nr = floor(mean(xr[1,npt-1] gt xr[0,npt-2]) * (npt - 1) + 0.5)
let n7 = floor(mean(x7[1,npt-1] gt x7[0,npt-2]) * (npt - 1) + 0.5)
let n3 = floor(mean(x3[1,npt-1] gt x3[0,npt-2]) * (npt - 1) + 0.5)
let np = floor(mean(xp[1,npt-1] gt xp[0,npt-2]) * (npt - 1) + 0.5)
let ok7 = 0
let ok3 = 0
let okp = 0
if nr ge 25
  meas tran tin trig v(ring) val=$half rise=5 targ v(ring) val=$half rise=25
  let tin = tin / 20
  if n7 ge 2
    meas tran pa1 trig v(fb7) val=$half rise=1 targ v(fb7) val=$half rise=2
    if abs(pa1 / tin - 16) < 0.2
      let ok7 = 1
    end
  end
  if n3 ge 3
    meas tran pb1 trig v(fb3) val=$half rise=1 targ v(fb3) val=$half rise=2
    meas tran pb2 trig v(fb3) val=$half rise=2 targ v(fb3) val=$half rise=3
    if abs(pb1 / tin - 8) < 0.2 & abs(pb2 / tin - 8) < 0.2
      let ok3 = 1
    end
  end
  if np ge 2
    meas tran pc1 trig v(mon) val=$half rise=1 targ v(mon) val=$half rise=2
    if abs(pc1 / tin - 16) < 0.2
      let okp = 1
    end
  end
end
let div_ok_1200 = ok7 * ok3
echo "div_ok_1200 = $&div_ok_1200"
echo "pre_ok_1200 = $&okp"

* output edges 10 to 90 %
let xl = v(clk_out) gt $lo10
let xh = v(clk_out) gt $hi90
let nl = floor(mean(xl[1,npt-1] gt xl[0,npt-2]) * (npt - 1) + 0.5)
let nh = floor(mean(xh[1,npt-1] gt xh[0,npt-2]) * (npt - 1) + 0.5)
if nl ge 12 & nh ge 12
  meas tran trise trig v(clk_out) val=$lo10 rise=10 targ v(clk_out) val=$hi90 rise=10
  meas tran tfall trig v(clk_out) val=$hi90 fall=10 targ v(clk_out) val=$lo10 fall=10
  let outbuf_rise_ps = trise * 1e12
  let outbuf_fall_ps = tfall * 1e12
  echo "outbuf_rise_ps = $&outbuf_rise_ps"
  echo "outbuf_fall_ps = $&outbuf_fall_ps"
end

* edges of each stage, for the delays from the ring to fb and to mon
set wr_singlescale
set wr_vecnames
wrdata divider_edges.dat v(ring) v(xloads.xdivider.half) v(fb7) v(xloads.xprescaler.ck1) v(xloads.xprescaler.ck2) v(xloads.xprescaler.ck3) v(xloads.xprescaler.ck4) v(mon)
.endc

.end
