a varactor beside the nfet, for the stress tests
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xvar g 0 0 sky130_fd_pr__cap_var_lvt w=1 l=0.5
.end
