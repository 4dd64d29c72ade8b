* pad: 2 kV HBM from an I/O pad through gomrail_pad, with the rail clamp behind its bus
.include ../cells/gomrail_pad.spice

* DISCHARGE
* path 1 PS (pad positive to VSS), 2 NS (pad negative to VSS), 3 PD (pad positive
* to VDDH), 4 ND (pad negative to VDDH). pads=2 discharges pad A into pad B with
* both rails floating.
.param kv=2 path=1 pads=1 est=1

* TESTER
* As the hbm bench has it, charge raised 7 percent for the 1.3 A peak.
.param c_hbm=100p l_hbm=7.5u r_hbm=1.5k volts_per_kv=1070 amps_per_kv=0.65
.param r_bus=0.5

* DIODE SERIES RESISTANCE
* Each diode of gomrail_pad reaches only its own pin, so r_dup and r_ddn are exactly
* the diodes' series resistance. make pex writes them from the drawn stripes
* (gomrail.padres). est=0 runs the kit's cards as they are.
.include build/pex/gomrail_pad.series.spice

* WIRING
* Pad to the cell's PAD pin and each pin to its rail bus: a met3 strap 20 um long and
* 40 um wide (0.5 square at 47 mOhm) with 200 via2 cuts (3.41 Ohm each), about 0.04 Ohm,
* and 800 um2 and 120 um of met3 over the substrate (12.37 aF/um2, 40.99 aF/um), 15 fF.
.param r_wire=0.04 c_wire=15f

* A terminal ties to ground through r_tie, a floating one through r_float, which
* only gives the operating point a path.
.param r_tie=1m r_float=1g
.param vcharge={(path == 2 || path == 4 ? -1 : 1)*kv*volts_per_kv}
.param r_diode_dup={max(est*r_dup, r_tie)} r_diode_ddn={max(est*r_ddn, r_tie)}
.param r_return_vss={pads == 1 && path <= 2 ? r_tie : r_float}
.param r_return_vddh={pads == 1 && path >= 3 ? r_tie : r_float}
.csparam pads={pads} path={path} t_last={200n-0.1n}

vcharge charge 0 pwl(0 0 10p {vcharge})
chbm charge src {c_hbm}
lhbm src nl {l_hbm}
vsense nl ns 0
rhbm ns pad {r_hbm}

* PAD A
rpad pad pad_a {r_wire}
cpad pad_a vss {c_wire}
xpad pad_a dup_a ddn_a gomrail_pad
rdup dup_a rail_a {r_diode_dup}
rddn ddn_a ground_a {r_diode_ddn}
rrail_a rail_a bus {r_wire}
rground_a ground_a vss {r_wire}

* PAD B
* With pads=1 the second cell hangs off every net through r_float, out of the run.
.param r_pad_b={pads == 2 ? r_wire : r_float}
rpad_b pad_b pad_bc {r_pad_b}
cpad_b pad_bc vss {c_wire}
xpad_b pad_bc dup_b ddn_b gomrail_pad
rdup_b dup_b rail_b {r_diode_dup}
rddn_b ddn_b ground_b {r_diode_ddn}
rrail_b rail_b bus {r_pad_b}
rground_b ground_b vss {r_pad_b}
rreturn_b pad_b 0 {pads == 2 ? r_tie : r_float}

* RAIL
rbus bus vddh {r_bus}
xdut vddh vss gomrail
rreturn_vss vss 0 {r_return_vss}
rreturn_vddh bus 0 {r_return_vddh}

.tran 10p 200n 0 10p

.control
set num_threads=1

* ngspice 45 writes a junction's sidewall charge above fcs*php with the bottom
* junction's F1, so the pw2nd card (php 0.2 V against pb 0.729 V) steps its charge
* by a third of cjsw times a volt at 0.1 V forward, and a discharge that forward-
* biases DDN stops there with 'Timestep too small'. DDN's sidewall capacitance
* (0.22 pF at 0 V) is left out of these runs; padcap keeps it.
altermod xpad.xddn:ndiode cjsw=0
altermod xpad_b.xddn:ndiode cjsw=0

run
write pad_tran.raw

* PAD AGAINST THE RETURN
if pads > 1
  let across = v(pad)-v(pad_b)
else
  if path < 3
    let across = v(pad)-v(vss)
  else
    let across = v(pad)-v(bus)
  end
end
let magnitude = abs(across)
meas tran peak_v max magnitude
let current_magnitude = abs(i(vsense))
meas tran peak_current_a max current_magnitude

* A cut run leaves end_v unmeasured, which voids it.
meas tran end_v find v(pad) at=$&t_last
print end_v
.endc
.end
