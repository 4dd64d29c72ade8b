* noise: 3.0 to 3.6 V square supply at 50 MHz with 1 ns edges, 10 us from the operating point
.include ../cells/gomrail.spice

.param v_low=3.0 v_high=3.6 edge=1n period=20n
.param t_end=10u t_max=1n
* Whole cycles only, so that the ladder's charging current averages out
.param t_average={t_end-50*period}
.csparam t_end={t_end} t_average={t_average} t_max={t_max}

vsup sup 0 pulse({v_low} {v_high} 0 {edge} {edge} {period/2-edge} {period})
rsup sup vddh 1
xdut vddh 0 gomrail

.control
set num_threads=1
* The transient starts from the operating point at the low level. A peak-holding
* feed from DRV pumps up on every edge, and 10 us lets one that decays in 2 us
* settle.
tran 100p $&t_end 0 $&t_max
let rail_current_ua = -i(vsup)*1e6
meas tran drv_max_v max v(xdut.drv)
meas tran drv_end_v max v(xdut.drv) from=$&t_average to=$&t_end
meas tran rail_ua avg rail_current_ua from=$&t_average to=$&t_end
meas tran vrc_min_v min v(xdut.vrc)
.endc
.end
