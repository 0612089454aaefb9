ring stage on the regulated rail: band ends at both temperatures, drift and the duty cycle before trim
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/ring_loads.spice
.include $ROOT/circuits/tuning_rail.spice
.include $ROOT/circuits/oscillator_rail.spice

vsup vdd 0 {vdd}
vrail vreg 0 1.445
vref vref_filt 0 1.2315

* the oscillator level with its wires; the pump's input device terminates itune
ven en_src 0 {vdd}
ren en_src en 5k
vvc vctrl_src 0 0.9
rvc vctrl_src vctrl 5k
xpump_in itune itune 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5

vb0 band0_src 0 0
vb1 band1_src 0 0
vb2 band2_src 0 0
rb0 band0_src band0 2k
rb1 band1_src band1 2k
rb2 band2_src band2 2k
vrn rn_src 0 pwl(0 0 0.3n 0 0.4n {vdd})
rrn rn_src rn 5k
rm0 vdd m0 5k
rm1 vdd m1 5k
rm2 vdd m2 5k
rpre_en vdd pre_en 5k
xosc vdd vreg 0 en vctrl vref_filt tail_nbias vmid itune band0 band1 band2 rn m0 m1 m2 pre_en out clk_out fb mon oscillator_rail

* outside the oscillator: the pad, the phase detector's fb flip-flop and the logic's monitor input
cclk clk_out 0 0.5p
xfbload vdd 0 vdd fb vdd fb_q dffr
cmon mon 0 5f

.ic v(xosc.xring.n1)=0
.options method=trap rshunt=1e10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vs = 0
op
let vs = v(vdd)
setplot const
let vs = op1.vs
destroy op1

* every band at the ends and the middle of the window at the corner's temperature, then bands 0
* and 7 at -40 and 125 c. bands 4 to 7 run twice as long with twice the step
foreach pass 0 1 2
  set tag = c
  if $pass = 1
    option temp=-40
    set tag = l
  end
  if $pass = 2
    option temp=125
    set tag = h
  end
  foreach b 0 1 2 3 4 5 6 7
    if $pass = 0
      set points = ( "0450" "0900" "1350" )
    else
      set points = ( "0900" "1350" )
      if $b > 0
        set points = ( "0450" "0900" )
      end
    end
    if ($pass = 0 | $b = 0 | $b = 7)
      let bit0 = $b - 2*floor($b/2)
      let bit1 = floor($b/2) - 2*floor($b/4)
      let bit2 = floor($b/4)
      alter vb0 dc = bit0*vs
      alter vb1 dc = bit1*vs
      alter vb2 dc = bit2*vs
      foreach mv $points
        alter vvc dc = $mv/1000
        let step = 4e-12
        let tstop = 16e-9
        if $b > 3
          let step = 8e-12
          let tstop = 32e-9
        end
        tran $&step $&tstop 0 $&step
        wrdata stage_{$tag}{$b}_{$mv}.dat v(xosc.xring.n1) v(clk_out)
        destroy $curplot
        setplot const
      end
    end
  end
end
.endc
.end
