one device of each kind that the cells use, for the stress tests
* Every passive sits across more than the MOS worst, which is xn's 1.7 V from drain to source.
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp 0 g s s sky130_fd_pr__pfet_01v8 w=1 l=0.15
xr top 0 sky130_fd_pr__res_high_po_0p35 l=10
xrw top 0 sky130_fd_pr__res_high_po w=0.35 l=10
xc1 top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 top 0 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
xdp 0 top sky130_fd_pr__diode_pd2nw_05v5 area=400 perim=80
dpw 0 top sky130_fd_pr__diode_pw2nd_05v5 area=1
xps 0 top sky130_fd_pr__model__parasitic__diode_ps2dn area=10 perim=20
.end
