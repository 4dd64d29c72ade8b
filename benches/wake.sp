* wake: supply ramp from 0 V, 100 us at {vdd}, then a fast power-down
.include ../cells/gomrail.spice

.param vdd=3.3 ramp=10u pwell=0
.param t_mid={ramp+100u}
.param t_down={t_mid+0.1u}
.param t_end={t_down+5u}
.csparam t_mid={t_mid} t_end={t_end} vdd_dc={vdd}

vsup sup 0 pwl(0 0 {ramp} {vdd} {t_mid} {vdd} {t_down} 0)
rsup sup vddh 1
xdut vddh 0 gomrail

* MU's p-well junction, which extraction leaves out (0.8p at 1.65 V)
cpwell xdut.xclamp.vx vddh {pwell+1e-18}

.control
set num_threads=1
* A one-point DC sweep gives the operating point at the supply, because the
* transient must start from 0 V.
dc vsup $&vdd_dc $&vdd_dc 1
write wake_op.raw
tran 20n $&t_end 0 10n
write wake_tran.raw
let rail_ma = -i(vsup)*1e3
meas tran peak_clamp_ma max rail_ma from=0 to=$&t_mid
meas tran vmid_end find v(xdut.vmid) at=$&t_mid
meas tran vddh_end find v(vddh) at=$&t_mid
let mid_ratio = vmid_end/vddh_end
let mu_vds = v(vddh)-v(xdut.xclamp.vx)
meas tran mu_vds_max_v max mu_vds from=0 to=$&t_mid
meas tran ml_vds_max_v max v(xdut.xclamp.vx) from=0 to=$&t_mid
print mid_ratio
print t_mid > wake_split.txt
.endc
.end
