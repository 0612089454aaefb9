x stress case of two stages and a switch, read as a title only
.include /opt/pdk/sky130A/libs.tech/combined/nowhere/models_fet.spice
.include cells.spice
vdd vdd 0 1.8
vhv hv 0 5
rload out 0 10k
XTOP in out vdd hv top
.control
set num_threads=1
x9 a b nothere
tran 1n 10n
.endc
.end
