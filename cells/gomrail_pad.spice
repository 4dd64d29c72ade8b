* I/O-pad diode pair: DUP from PAD to the rail, DDN from VSS to PAD
.subckt gomrail_pad PAD VDDH VSS

* Provisional sizes, to be set from the stripe table
xdup PAD VDDH sky130_fd_pr__diode_pd2nw_05v5 area=580 perim=4000 rs_int=0
xddn VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=1450 perim=10000 rs_int=0

.ends gomrail_pad
