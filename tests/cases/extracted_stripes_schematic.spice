* the schematic of the striped pad cell
.subckt pad PAD VDDH VSS
xddn VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=72.2 perim=333.8 rs_int=0
xdup PAD VDDH sky130_fd_pr__diode_pd2nw_05v5 area=68 perim=163.4 rs_int=0
.ends
