deck whose second include is absent
.include netlist_cells.spice
.include netlist_absent.spice
xtop vdd mid 0 pair_stack
.end
