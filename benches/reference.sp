bandgap reference at the corner, over temperature, supply and start-up
vsup vdd 0 dc {vdd} ac 1
vstep step 0 dc 1 pwl(0 0 100n 0 101n 1)
ben en 0 v=v(vdd)*v(step)
xref vdd 0 en vref bandgap
cload vref 0 50f ; the regulator's input gate and wire

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the corner's own supply, for after the temperature sweeps
let vnominal = @vsup[dc]

* temperature at both ends of the supply range
alter vsup dc=1.71
dc temp -40 125 5
wrdata drift_low.dat v(vref)
alter vsup dc=1.89
dc temp -40 125 5
wrdata drift_high.dat v(vref)
alter vsup dc=$&vnominal

* supply sweep at the corner's temperature
dc vsup 1.71 1.89 0.01
wrdata supply.dat v(vref) i(vsup)

* rejection of a tone on vdd
ac dec 20 1k 100meg
wrdata tone.dat vm(vref)

* disabled
alter vstep dc=0
dc vsup 1.71 1.89 0.01
wrdata off.dat v(vref) i(vsup)
alter vstep dc=1

* start-up from en rising at 100 ns, last, since a transient leaves the bipolars' temperature
* wrong for a later temperature sweep
tran 1n 2u
wrdata start.dat v(en) v(vref)

* start-up at both ends of the temperature range
option temp=-40
tran 1n 2u
wrdata start_cold.dat v(en) v(vref)
option temp=125
tran 1n 2u
wrdata start_hot.dat v(en) v(vref)
.endc
.end
