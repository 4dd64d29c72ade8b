* hbm: human-body-model discharge into the unpowered rail
.include ../cells/gomrail.spice

.param kv=2
* 7.5 uH cuts the peak to about 1.22 A at 2 kV, so the charge is raised 7 percent
* to keep the 1.3 A peak that the limit is set at. drive_ratio checks it.
.param vcharge={kv*1070}

* TESTER
chbm src 0 100p ic={vcharge}
lhbm src nl 7.5u
vsense nl ns 0
rhbm ns pad 1.5k
rbus pad vddh 0.5

xdut vddh 0 gomrail

* 10 ps steps through the turn-on and the current's peak
.tran 10p 200n 0 10p uic

.meas tran peak_rail_v max v(pad)
.meas tran peak_current_a max i(vsense)
.meas tran drive_ratio param='peak_current_a/(0.65*kv)'
.meas tran drv_1v_ns when v(xdut.drv)=1 rise=1
.meas tran ml_vgs_max_v max v(xdut.drv)
.meas tran p1_vsg_max_v max par('v(vddh)-v(xdut.vrc)')
* The run must reach its end, or the peak may belong to a cut record.
.meas tran end_v find v(pad) at=199.9n
.meas tran ran_to_end param='end_v*0+1'
.end
