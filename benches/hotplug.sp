* hotplug: unpowered rail plugged into {vdd} with a 100 ns edge through 1 Ohm
.include ../cells/gomrail.spice

.param vdd=3.6 edge=100n
.param t_end=10u
.csparam t_end={t_end} t_last={t_end-1n}

vsup sup 0 pwl(0 0 {edge} {vdd})
rsup sup vddh 1
xdut vddh 0 gomrail

.control
set num_threads=1
tran 100p $&t_end 0 5n
let rail_ma = -i(vsup)*1e3
wrdata hotplug_wave.dat rail_ma v(xdut.drv)

* CONDUCTION
* The rail current stands for the clamp current. Charging the macro takes about
* 0.6 mA during the edge, under the 1 mA that marks the clamp on.
meas tran peak_ma max rail_ma
meas tran on_s when rail_ma=1 rise=1
meas tran off_s when rail_ma=1 fall=last
meas tran rail_end_ma find rail_ma at=$&t_last
let rail_a = rail_ma*1e-3
meas tran charge_c integ rail_a from=$&on_s to=$&off_s
let mu_vds = v(vddh)-v(xdut.xclamp.vx)
meas tran mu_vds_max_v max mu_vds from=$&on_s to=$&off_s

* The last fall of a clamp still on at the end is no release, so the figures
* are then left unprinted and the run gives no value.
if rail_end_ma < 1
  let conduction_us = (off_s-on_s)*1e6
  let charge_nc = charge_c*1e9
  print conduction_us charge_nc
else
  echo the rail still draws $&rail_end_ma mA at the end of the run
end
.endc
.end
