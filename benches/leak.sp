* leak: standby rail current at {vdd}
.include ../cells/gomrail.spice

.param vdd=3.3
vsup sup 0 {vdd}
rsup sup vddh 1
xdut vddh 0 gomrail

* The transient starts from the converged operating point and only confirms that
* nothing drifts, the ladder taps being set by pA currents.
.tran 1u 200u
.meas tran rail_ua avg par('-i(vsup)*1e6') from=150u to=200u
.meas tran rail_start_ua find par('-i(vsup)*1e6') at=1u

.control
set num_threads=1
run
.endc
.end
