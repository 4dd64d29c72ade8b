two nfets for the stress tests
xa da ga 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xb db gb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end
