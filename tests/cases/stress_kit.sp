two kit transistors held at fixed voltages, for the stress test through ngspice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* The nfet drain steps from 1.5 V to 1.9 V after t_mid, so it is the worst device after
* t_mid only. Before t_mid the pfet's 1.6 V from source to drain is the worst.
vdn dn 0 pwl(0 1.5 2u 1.5 2.1u 1.9)
vgn gn 0 0.3
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vsp sp 0 1.6
vgp gp 0 0.4
xp 0 gp sp sp sky130_fd_pr__pfet_01v8 w=1 l=0.15

.control
set num_threads=1
let t_mid = 2u
dc vgn 0.3 0.3 1
write wake_op.raw
tran 50n 4u
write wake_tran.raw
print t_mid > wake_split.txt
.endc
.end
