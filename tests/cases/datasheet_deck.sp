* deck for the datasheet's reader
.param kv=2 powered=0
.param r_bus=0.5 l_supply=10n
.param vcharge={kv * 1070}
.csparam kv={kv}
r1 a 0 {r_bus}
.end
