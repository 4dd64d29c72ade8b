* HALF
.subckt half_pair top bottom gate
xmu top gate inner bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15
mml inner gate bottom bottom nch w=1u l=0.15u
.ends half_pair

* STACK
.subckt pair_stack VDD OUT VSS params: w=1
xhi VDD OUT BIAS half_pair
xlo OUT VSS BIAS
+ half_pair
xpb VDD BIAS BIAS VDD sky130_fd_pr__pfet_01v8 w = {2*w} l = 0.5
xcap BIAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends

.model nch nmos level=1
