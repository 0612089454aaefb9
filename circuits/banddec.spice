.subckt banddec vdd vss band0 band1 band2 bank1 bank2 bank3 bank4 bank5 bank6 bank7

* bank k is on for every band from k up, so each band adds one unit to the one before
* the band lines are static, so every gate is near minimum size and only the output inverters, which drive three switches each, are wider
* bank1 = band0 + band1 + band2
xa1p1 a1 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
xa1p2 a1p1 band1 a1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
xa1p3 bank1n band2 a1p1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
xa1n1 bank1n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa1n2 bank1n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa1n3 bank1n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xo1p bank1 bank1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ; drives the three stages' switch gates
xo1n bank1 bank1n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* bank2 = band1 + band2
xa2p1 a2 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xa2p2 bank2n band2 a2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xa2n1 bank2n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa2n2 bank2n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xo2p bank2 bank2n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xo2n bank2 bank2n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* bank3 = band0 band1 + band2
xa3p1 a3 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xa3p2 bank3n band0 a3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xa3p3 bank3n band1 a3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xa3n1 bank3n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa3n2 bank3n band0 a3n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xa3n3 a3n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xo3p bank3 bank3n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xo3n bank3 bank3n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* bank4 = band2
xo4p bank4n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xo4n bank4n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb4p bank4 bank4n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xb4n bank4 bank4n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* bank5 = band2 (band0 + band1)
xa5p1 bank5n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xa5p2 bank5n band0 a5 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xa5p3 a5 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xa5n1 bank5n band2 a5n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xa5n2 a5n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xa5n3 a5n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xo5p bank5 bank5n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xo5n bank5 bank5n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* bank6 = band2 band1
xa6p1 bank6n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xa6p2 bank6n band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xa6n1 bank6n band2 a6n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xa6n2 a6n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xo6p bank6 bank6n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xo6n bank6 bank6n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* bank7 = band2 band1 band0
xa7p1 bank7n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xa7p2 bank7n band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xa7p3 bank7n band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xa7n1 bank7n band2 a7n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xa7n2 a7n1 band1 a7n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xa7n3 a7n2 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xo7p bank7 bank7n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xo7n bank7 bank7n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

.ends banddec
