closed loop at N = 16 from a preset band and control voltage
.include header.spice
.include cells.spice
.include $ROOT/circuits/pfd.spice
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/ring_loads.spice
.include $ROOT/circuits/tuning.spice
.include $ROOT/circuits/oscillator.spice
.include $ROOT/circuits/pll.spice
vdd vdd 0 {vdd}
.options method=trap
vbias_ens bias_ens 0 1.8
rbias_en bias_ens bias_en 10k
cwbias_en bias_en 0 5f
vpins pins 0 0.0
rpin pins pin 10k
cwpin pin 0 5f
vmon_ens mon_ens 0 1.8
rmon_en mon_ens mon_en 10k
cwmon_en mon_en 0 5f
vm0s m0s 0 1.8
rm0 m0s m0 10k
cwm0 m0 0 5f
vm1s m1s 0 1.8
rm1 m1s m1 10k
cwm1 m1 0 5f
vm2s m2s 0 1.8
rm2 m2s m2 10k
cwm2 m2 0 5f
vtrim0s trim0s 0 0.0
rtrim0 trim0s trim0 10k
cwtrim0 trim0 0 5f
vtrim1s trim1s 0 0.0
rtrim1 trim1s trim1 10k
cwtrim1 trim1 0 5f
vtrim2s trim2s 0 1.8
rtrim2 trim2s trim2 10k
cwtrim2 trim2 0 5f
vband0s band0s 0 1.8
rband0 band0s band0 10k
cwband0 band0 0 5f
vband1s band1s 0 1.8
rband1 band1s band1 10k
cwband1 band1 0 5f
vband2s band2s 0 0.0
rband2 band2s band2 10k
cwband2 band2 0 5f
vrns rns 0 pwl(0 0 5e-09 0 5.1e-09 1.8)
rrn rns rn 2k
cwrn rn 0 5f
vens ens 0 pwl(0 0 5e-09 0 5.1e-09 1.8)
ren ens en 2k
cwen en 0 5f
vrefs refs 0 pulse(0 1.8 7.3e-09 100p 100p 6.56667e-09 1.33333e-08)
rrefs refs ref_in 200
cwref ref_in 0 20f
xpll vdd 0 ref_in bias_en en rn pin mon_en band0 band1 band2 m0 m1 m2 trim0 trim1 trim2 clk_out fb mon vctrl pll
cload clk_out 0 0.5p
cmon mon 0 5f
.ic v(vctrl)=0.9123 v(xpll.xfilter.z)=0.9123 v(xpll.xosc.xring.n1)=0
.tran 2.381e-11 7e-07 0 2.381e-11
.control
set num_threads=1
save time v(xpll.ref) v(fb) v(vctrl) v(mon) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(xpll.ref) v(fb) v(vctrl) v(mon) i(vdd)
.endc
.end
