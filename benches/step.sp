* step: 0 to 7 V step with a 10 ns rise through 50 Ohm into the unpowered rail
.include ../cells/gomrail.spice

.param t_end=30u
.csparam t_end={t_end}

vstep src 0 pwl(0 0 10n 7)
rsrc src pad 50
rbus pad vddh 0.5
xdut vddh 0 gomrail

.control
set num_threads=1
tran 1n $&t_end 0 20n
* The rail current stands for the clamp current, since the other blocks draw
* under 50 uA after the edge.
let rail_ma = -i(vstep)*1e3
wrdata step_current.dat rail_ma
meas tran peak_rail_v max v(pad)
.endc
.end
