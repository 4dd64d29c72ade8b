* padleak: DC current into the I/O pad through gomrail_pad
.include ../cells/gomrail_pad.spice

* bias 0: pad at 0 V, 1: pad at VDDH, 2: pad at 3.3 V over a 3.0 V VDDH
.param bias=0
.param vrail={bias == 2 ? 3.0 : vdd}
.param vpad={bias == 0 ? 0 : (bias == 1 ? vdd : 3.3)}

vpad pad 0 {vpad}
xpad pad vddh 0 gomrail_pad
vsupply vddh 0 {vrail}

.op

.control
set num_threads=1
run
let leak_na = abs(i(vpad))*1e9
print leak_na
.endc
.end
