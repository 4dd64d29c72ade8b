* hbm: human-body-model discharge into the unpowered rail
.include ../cells/gomrail.spice

.param kv=2
* 7.5 uH cuts the peak to about 1.22 A at 2 kV, so the charge is raised 7 percent
* to keep the 1.3 A peak that the limit is set at. drive_ratio checks it.
.param vcharge={kv*1070}
.csparam kv={kv}

* TESTER
chbm src 0 100p ic={vcharge}
lhbm src nl 7.5u
vsense nl ns 0
rhbm ns pad 1.5k
rbus pad vddh 0.5

xdut vddh 0 gomrail

* 10 ps steps through the turn-on and the current's peak
.tran 10p 200n 0 10p uic

.control
set num_threads=1
run
write hbm_tran.raw
meas tran peak_rail_v max v(pad)
meas tran peak_current_a max i(vsense)
meas tran drv_1v when v(xdut.drv)=1 rise=1 > /dev/null
meas tran ml_vgs_max_v max v(xdut.drv)
let p1_vsg = v(vddh)-v(xdut.vrc)
meas tran p1_vsg_max_v max p1_vsg

* The run must reach its end, or the peak may belong to a cut record. A cut run
* leaves end_v unmeasured, and ran_to_end, which reads it, then voids the run.
meas tran end_v find v(pad) at=199.9n
let ran_to_end = end_v*0+1

* waveform for the datasheet
wrdata hbm_wave.dat v(pad) i(vsense) v(xdut.drv)

let drv_1v_ns = drv_1v*1e9
let drive_ratio = peak_current_a/(0.65*kv)
print drv_1v_ns drive_ratio
.endc
.end
