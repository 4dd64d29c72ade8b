* padcap: small-signal capacitance of the I/O pad with gomrail_pad and its wiring
.include ../cells/gomrail_pad.spice

.param vpad=1.65 frequency=1meg

* WIRING
* The pad bench's straps: 0.04 Ohm and 15 fF of met3 to the PAD pin, 0.04 Ohm to each rail.
.param r_wire=0.04 c_wire=15f
.csparam frequency={frequency}

vpad pad 0 dc {vpad} ac 1
rpad pad pad_a {r_wire}
cpad pad_a 0 {c_wire}
xpad pad_a rail_a ground_a gomrail_pad
rrail rail_a vddh {r_wire}
rground ground_a 0 {r_wire}
vsupply vddh 0 {vdd}

.ac lin 1 {frequency} {frequency}

.control
set num_threads=1
run
* The source's current flows into its positive terminal, so the pad draws -i(vpad).
let admittance = -i(vpad)
let cap_pf = imag(admittance)/(2*pi*frequency)*1e12
let conductance_us = real(admittance)*1e6
print cap_pf conductance_us
.endc
.end
