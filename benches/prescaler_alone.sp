monitor prescaler alone, driven like the ring output and loaded by the monitor, over a rising frequency sweep
.include $ROOT/circuits/outbuf.spice
.include $ROOT/circuits/tspc2.spice
.include $ROOT/circuits/prescaler.spice
.include $ROOT/circuits/counter.spice
.include $ROOT/circuits/dffr.spice
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/ring_loads.spice

.param fin = 1.2e9
.param edge = 40p

vsup vdd 0 {vdd}

* pulse source through its output resistance into the ring's output inverter
vsrc src 0 pulse(0 {vdd} 0 {edge} {edge} {0.5 / fin - edge} {1 / fin})
rsrc src gate 200
xdrv_p in gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrv_n in gate 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* the ring output's loads and wires as the pll has them. the block under test is the monitor's
* prescaler, enabled through the logic's output resistance, and its output mon
vrn rn_src 0 pwl(0 0 0.3n 0 0.4n {vdd})
rrn rn_src rn 5k
rm0 vdd m0 10k
rm1 vdd m1 10k
rm2 vdd m2 10k
ren vdd en 10k
xloads vdd 0 in rn m0 m1 m2 en clk_out fb mon ring_loads
cclk clk_out 0 0.5p
xfbload vdd 0 vdd fb vdd fb_q dffr
cmon mon 0 5f

* a 10 gohm shunt from every node to ground lets the operating point's gmin stepping end in a
* few hundred iterations instead of about 1400; it leaks 0.18 na at 1.8 v
.options method=trap rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rising sweep, one run from rest at each frequency. steps of 400 mhz and then of 100 mhz, in
* short runs of 67 input periods, find the first failure; runs of 291 input periods then rise in
* 50 mhz steps from the last pass. the post script judges every output period after the first 16
* input periods, which near the limit the block needs to settle from rest. a rough
* count of edges at half and at 30 % of the supply steers the sweep. it stops at 4.8 ghz whether
* or not the block still divides.
let f = 1.2e9
let step = 400e6
let last = 0
let down = 0
let bound = 1e12
let top = 4.8e9
while step ge 50e6
  let go = (f lt bound) & (f le top)
  let pass = 0
  if go
    alterparam fin = $&f
    reset
    let periods = 67 + 224 * (step lt 100e6)
    let tstop = periods / f
    let tmax = 1 / (50 * f)
    tran $&tmax $&tstop 0 $&tmax
    let mhz = floor(f / 1e6 + 0.5)
    wrdata divide_{$&mhz}.dat v(in) v(mon)

    let npt = length(time)
    let half = v(vdd)[0] / 2
    let late = time[1,npt-1] gt 16 / f
    let xi = v(in) gt half
    let xo = v(mon) gt half
    let xl = v(mon) gt 0.6 * half
    let ni = mean((xi[1,npt-1] gt xi[0,npt-2]) * late) * (npt - 1)
    let no = mean((xo[1,npt-1] gt xo[0,npt-2]) * late) * (npt - 1)
    let nl = mean((xl[1,npt-1] gt xl[0,npt-2]) * late) * (npt - 1)
    let pass = (abs(16 * no - ni) lt 16.5) & (abs(nl - no) lt 1.5) & (no gt 1.5)
    set passed = $&pass
    setplot const
    destroy all
    let pass = $passed
  end

  if pass
    if down
      break
    end
    let last = f
    let f = f + step
  else
    if go
      let bound = f
    end
    if step gt 100e6
      if last eq 0
        break
      end
      let step = 100e6
      let f = last + step
    else
      if step gt 50e6
        let step = 50e6
        let f = last
      else
        * a full run can fail where the short one at the same frequency passed, so step down then
        if go & ((f eq last) | down) & (f gt 1.25e9)
          let down = 1
          let f = f - step
        else
          break
        end
      end
    end
  end
end
.endc

.end
