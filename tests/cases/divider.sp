divider swept over three points, for the raw reader tests
* The raw reader tests run it with ngspice -b in a scratch folder.
vin in 0 dc 0
r1 in mid 1k
r2 mid 0 3k
.control
set num_threads=1
dc vin 0 2 1
set filetype=binary
write divider_binary.raw
set filetype=ascii
write divider_ascii.raw
.endc
.end
