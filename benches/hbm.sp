* hbm: human-body-model discharge into the rail, unpowered or held at {vdd}
.include ../cells/gomrail.spice

.param kv=2 powered=0
* TESTER
* 7.5 uH cuts the peak to about 1.22 A at 2 kV, so the charge is raised 7 percent
* to keep the 1.3 A peak that the limit is set at. drive_ratio checks it.
.param c_hbm=100p l_hbm=7.5u r_hbm=1.5k volts_per_kv=1070 amps_per_kv=0.65
.param r_bus=0.5
* SUPPLY NETWORK
* Only with powered=1. A board regulator seen through 10 nH of package, bond wire
* and trace, and about 10 Ohm of output impedance at the discharge's tens of MHz,
* where a regulator's loop no longer sinks current. It is the bench's estimate
* of what surrounds the macro, not part of it. On-chip decoupling is left out,
* because every path beside the clamp takes part of the discharge from it.
.param r_supply=10 l_supply=10n
.param vcharge={kv*volts_per_kv}
* On a powered rail the clamp slews off while the tester still delivers a few
* hundred mA, and a weak supply network takes it over only as the rail climbs
* for several hundred ns, so that run lasts 1 us. release=1 runs 6 us, long
* enough to see the clamp let go within 5 us or to void the run.
.param release=0
.param t_end={powered ? (release ? 6u : 1u) : 200n}
.csparam kv={kv} amps_per_kv={amps_per_kv} powered={powered} release={release} t_last={t_end-0.1n}

* A charged capacitor is an uncharged one behind a step to its voltage, so the
* operating point is found with the tester idle, at the supply or at 0 V.
vcharge charge 0 pwl(0 0 10p {vcharge})
chbm charge src {c_hbm}
lhbm src nl {l_hbm}
vsense nl ns 0
rhbm ns pad {r_hbm}
rbus pad vddh {r_bus}

vsupply supply 0 {powered*vdd}
lsupply supply nsupply {l_supply}
rsupply nsupply pad {powered ? r_supply : 1e12}

xdut vddh 0 gomrail

* STEP
* The unpowered run holds 10 ps steps through the turn-on and the current's peak.
* The powered run leaves the step to ngspice up to 1 ns, which took about 1,100
* points in place of 100,000 over 1 us and matched the 10 ps run within 0.02% on
* the peaks and the gate stress (ss_rclow, 0 C, 10 Ohm and 1 kOhm).
.param t_max={powered ? 1n : 10p}
.tran 10p {t_end} 0 {t_max}

.control
set num_threads=1
run
write hbm_tran.raw
meas tran peak_rail_v max v(pad)
meas tran peak_current_a max i(vsense)
meas tran start_v find v(pad) at=0
meas tran drv_1v when v(xdut.drv)=1 rise=1 > /dev/null
meas tran ml_vgs_max_v max v(xdut.drv)
let p1_vsg = v(vddh)-v(xdut.vrc)
meas tran p1_vsg_max_v max p1_vsg

* The run must reach its end, or the peak may belong to a cut record. A cut run
* leaves end_v unmeasured, and ran_to_end, which reads it, then voids the run.
meas tran end_v find v(pad) at=$&t_last
let ran_to_end = end_v*0+1

* SUPPLY AT THE CREST
* i(vsupply) is the current that the supply network sinks from the pad. Every
* point at the discharge's largest value is averaged, so a flat crest is taken whole.
if powered > 0
  let crest = i(vsense) ge vecmax(i(vsense))
  let supply_crest_a = mean(i(vsupply)*crest)/mean(crest)
  let pad_crest_v = mean(v(pad)*crest)/mean(crest)
  let supply_crest_pct = 100*supply_crest_a/peak_current_a
  print supply_crest_a supply_crest_pct pad_crest_v

* HOLD
  let crest_t = mean(time*crest)/mean(crest)
  meas tran rail_min_v min v(pad) from=$&crest_t to=$&t_last
  meas tran drv_max_v max v(xdut.drv)
  meas tran drv_min_v min v(xdut.drv)
  meas tran vrc_max_v max v(xdut.vrc)
  meas tran vrc_min_v min v(xdut.vrc)

* RELEASE
* The rail current into the macro is the tester's and the supply network's.
* A clamp still on at the end has not let go, whatever it dipped to before, so
* it is given the run's length, which fails the row. A release_s that finds no
* fall at all voids the run.
  if release > 0
    let rail_ua = (i(vsense)-i(vsupply))*1e6
    meas tran rail_end_ua find rail_ua at=$&t_last
    if rail_end_ua < 10
      meas tran release_s when rail_ua=10 fall=last
      let release_us = release_s*1e6
    else
      echo the rail still draws $&rail_end_ua uA at the end of the run
      let release_us = t_last*1e6
    end
    print release_us
  end
end

* waveform for the datasheet
wrdata hbm_wave.dat v(pad) i(vsense) v(xdut.drv) i(vsupply)

let drv_1v_ns = drv_1v*1e9
let drive_ratio = peak_current_a/(amps_per_kv*kv)
print drv_1v_ns drive_ratio
.endc
.end
