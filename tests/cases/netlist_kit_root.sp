deck with a kit file outside the default kit folder
.include /pdk_stand_in/sky130A/models.spice
xn d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end
