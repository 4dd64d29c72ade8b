one nfet for the stress tests
xn d g s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end
