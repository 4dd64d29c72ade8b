* devices: threshold, off and saturation currents of nfet_01v8 and pfet_01v8

* Both devices have source and body at ground, so the pfet sees negative gate and drain voltages.
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
vdn dn 0 0.1
vgn gn 0 0

xp dp gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
vdp dp 0 -0.1
vgp gp 0 0

.control
* GEOMETRY, AS ON THE INSTANCES
let width = 5
let length = 0.15
let ith = 100n*width/length
set ith = "$&ith"

* THRESHOLD AT |VDS| = 0.1 V
* A failed meas leaves the name with what it held before, so each one starts with the wrong
* sign and is checked before use. Its own "name = value" line goes to /dev/null because every
* such line in the log is taken as a figure.
dc vgn 0 1.8 1m
let vgs = -1
meas dc vgs find v(gn) when i(vdn)=-$ith > /dev/null
if vgs < 0
  echo "Error: no nfet threshold crossing"
  quit 1
end
let nfet_vth_v = vgs
print nfet_vth_v

dc vgp 0 -1.8 -1m
let vgs = 1
meas dc vgs find v(gp) when i(vdp)=$ith > /dev/null
if vgs > 0
  echo "Error: no pfet threshold crossing"
  quit 1
end
let pfet_vth_v = -vgs
print pfet_vth_v

* OFF CURRENT AT |VDS| = 1.8 V
alter vdn dc=1.8
alter vdp dc=-1.8
alter vgn dc=0
alter vgp dc=0
op
let nfet_ioff_pa_um = -i(vdn)/width*1e12
let pfet_ioff_pa_um = i(vdp)/width*1e12
print nfet_ioff_pa_um
print pfet_ioff_pa_um

* SATURATION CURRENT AT |VGS| = |VDS| = 1.8 V
alter vgn dc=1.8
alter vgp dc=-1.8
op
let nfet_idsat_ua_um = -i(vdn)/width*1e6
let pfet_idsat_ua_um = i(vdp)/width*1e6
print nfet_idsat_ua_um
print pfet_idsat_ua_um
.endc

.end
