deck with no transistor
.include netlist_cells.spice
r1 vdd mid 1k
xcap mid 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.end
