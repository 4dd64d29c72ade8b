* the detector diode as Magic writes it, one that already carries rs_int, the pad's
* two diodes and a diode of another kind
.subckt cell VDDH VRC VSS PAD
X0 VRC VDDH sky130_fd_pr__diode_pd2nw_05v5 pj=80 area=400
X1 VRC VDDH sky130_fd_pr__diode_pd2nw_05v5 pj=80 area=400 rs_int=5
X2 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=121.2 area=36
X3 PAD VDDH sky130_fd_pr__diode_pd2nw_05v5 perim=49.2 area=14.4
X4 VSS VDDH sky130_fd_pr__diode_pw2nd_05v5_lvt perim=4 area=1
.ends
