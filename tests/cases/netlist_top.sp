mos stack over two levels of cells, for the flattening tests
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include netlist_cells.spice

* SUPPLY
vdd vdd 0 3.3

XTOP vdd mid 0 PAIR_STACK   $ two halves and a bias diode
xm1 vdd mid
* a comment between a line and its continuation
+ GND gnd sky130_fd_pr__nfet_01v8
+ w=1 l=0.15 ; gate on the stack midpoint

.control
op
meas dc vmid find v(mid) at=0
.endc
.end
