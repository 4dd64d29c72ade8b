* hbm: a deck in the form of the project's benches
.include ../cells/gomrail.spice

.param kv=2 rise=10n
.param vcharge={kv*1070}
.csparam kv={kv}

chbm src 0 100p ic={vcharge}
rhbm src pad 1.5k
xdut pad 0 gomrail

.control
set num_threads=1
tran 10p 20n 0 10p uic
.endc
.end
