* three DDN stripes and two DUP stripes as Magic writes a striped pad cell
.subckt pad PAD VDDH VSS
X0 PAD VDDH sky130_fd_pr__diode_pd2nw_05v5 perim=81.7 area=34
X1 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=116.9 area=26.1
X2 PAD VDDH sky130_fd_pr__diode_pd2nw_05v5 perim=81.7 area=34
X3 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=116.9 area=26.1
X4 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=100 area=20
C0 PAD VSS 1.5f
.ends
