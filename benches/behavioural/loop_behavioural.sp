behavioural charge-pump loop at N = 16, the first closed loop before the transistor blocks

.param vdd=1.8 fref=75e6 ndiv=16 rv=4.2k vx=0.68 fmid=1.2e9 vmid=0.9
.param rz=7.9k cz=29p ci=0.45p
.param vstart=0.93 tdelay=1.5n

* reference with real edges through a source impedance
vref refs 0 pulse(0 {vdd} {tdelay} 60p 60p {0.5/fref-60p} {1/fref})
rref refs ref 1k
cref ref 0 10f

* pfd from xspice flip-flops, reset through 300 ps
aref [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=10p fall_delay=10p)
aup one refd zero rst up_d nup dffm
adn one fbd zero rst dn_d ndn dffm
.model dffm d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0)
aand [up_d dn_d] rst andm
.model andm d_and(rise_delay=300p fall_delay=300p)
aone one pullup
.model pullup d_pullup
azero zero pulldown
.model pulldown d_pulldown
aout [up_d dn_d] [up dn] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* pump following the tuning current, i_cp = i_ring / 8
bup 0 vctrl i = {1/(8*rv)} * (v(vctrl) + {vx}) * v(up) / {vdd}
bdn vctrl 0 i = {1/(8*rv)} * (v(vctrl) + {vx}) * v(dn) / {vdd}

* loop filter
rz vctrl z {rz}
cz z 0 {cz}
ci vctrl 0 {ci}

* oscillator phase in cycles, and divided feedback
bosc 0 phase i = {fmid} * (v(vctrl) + {vx}) / ({vmid} + {vx})
cphase phase 0 1 ic=0
bfb fbs 0 v = {vdd} * 0.5 * (1 + tanh(20 * sin(2 * pi * v(phase) / {ndiv} - 0.3)))
rfb fbs fb 100
cfb fb 0 10f

.ic v(vctrl)={vstart} v(z)={vstart} v(phase)=0
.options method=trap
.tran 10p 1.2u uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.dat v(ref) v(fb) v(vctrl)
.endc
.end
