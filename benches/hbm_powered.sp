* hbm_powered: human-body-model discharge into the rail held at {vdd}
.include ../cells/gomrail.spice

.param kv=2 vdd=3.3
.param vcharge={kv*1070}
.csparam kv={kv}

* SUPPLY
vsup sup 0 {vdd}
lsup sup ns1 10n
rsup ns1 pad 10

* TESTER
* A charged capacitor is an uncharged one behind a step to its voltage, so the
* operating point at the supply is found with the tester idle.
vstep step 0 pwl(0 0 10p {vcharge})
chbm step src 100p
lhbm src nl 7.5u
vsense nl ns 0
rhbm ns pad 1.5k
rbus pad vddh 0.5

xdut vddh 0 gomrail

.tran 10p 200n 0 10p

.control
set num_threads=1
run
write hbm_tran.raw
meas tran peak_rail_v max v(pad)
meas tran peak_current_a max i(vsense)
meas tran ml_vgs_max_v max v(xdut.drv)
meas tran start_v find v(pad) at=0
let p1_vsg = v(vddh)-v(xdut.vrc)
meas tran p1_vsg_max_v max p1_vsg
wrdata hbm_powered_wave.dat v(pad) i(vsense) v(xdut.drv) v(xdut.vrc) v(xdut.vmid)
.endc
.end
