* pad: a bench that never includes the pad cell
.param kv=2 path=1
.control
run
write pad_tran.raw
.endc
.end
