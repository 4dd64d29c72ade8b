# Gomrail datasheet

This file is written by `make datasheet` (gomrail/datasheet.py) from the last `make signoff` and the model's sweeps, here on revision d8bc005; change the generator, not this file.

Gomrail is a power-rail ESD clamp for the 3.3 V I/O supply of a SKY130 chip, built only from
1.8 V thin-oxide devices. Every MOS device sits in a stack, so that no gate oxide or channel holds more
than 1.98 V at DC or during the supply ramp, on a steady supply. Supply ripple is not covered. On the noise
bench's 3.0 to 3.6 V square, VMID drifts down while the ripple lasts, and MU's gate oxide and drain-source
then exceed 1.98 V at the typical and hot corners (failing), though the clamp stays off. An RC detector
drives a stacked inverter, which turns on a
cascoded pair of wide nfets from VDDH to VSS for about a microsecond after a fast edge. A diode string
and a MIM ladder hold the stack's taps at thirds of the rail.

## Pins

| Pin | Kind | Description |
|---|---|---|
| VDDH | supply | protected rail, 3.0 to 3.6 V |
| VSS | ground | return of the discharge |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDDH | 3.0 to 3.6 V |
| Supply ripple | not rated for device voltage (see above) |
| Temperature | 0 to 85 C |
| Supply ramp from 0 V | 2 us or longer to 3.6 V (rows ramp2_clamp_current and ramp2_stress below); 10 us is the specification's |
| HBM | 2 kV (1.3 A peak), VDDH positive to VSS, into the unpowered rail and into the rail held at the supply, from the hbm bench's tester (100 pF, 1.5 kOhm, 7.5 uH) |

The model's shortest tolerated ramp at each corner, from `python3 -m gomrail.model ramp`:

| Corner | Shortest ramp holding 1 mA and 1.98 V, model (us) |
|---|---|
| ff | 1.19 |
| ff_rchigh | 2.11 |
| ss | 1 |
| ss_rclow | 0.75 |
| tt | 1.06 |

A supply edge faster than 2 us fires the clamp. A hot plug from 0 to 3.6 V in 100 ns through 1 Ohm (the hotplug bench, `signoff sim signoff/gomrail.toml hotplug --at vdd=3.6`, run by `make datasheet`) conducts while the rail current is above 1 mA, and the hold keeps it on for its own time constant:

| Corner | Peak current (mA) | Conduction (us) | Charge (nC) | MU drain-source while on (V) |
|---|---|---|---|---|
| ff | 848 | 2.48 | 1498 | 2.99 |
| ff_rchigh | 855 | 4.13 | 2484 | 3.00 |
| ss | 764 | 4.81 | 2420 | 3.20 |
| ss_rclow | 756 | 2.81 | 1416 | 3.19 |
| tt | 821 | 3.78 | 2113 | 3.13 |

## Specification

Every row of the specification and of the project, worst over its corners, from `signoff run signoff/gomrail.toml`. Source says whether the figure comes from the model, the schematic or the extracted layout (every leaf cell drawn and extracted).

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Standby rail current, typical, 27 C, 3.3 V (transistors) (standby_typ) | at most 0.5 | 0.0039014 | uA | tt | extracted layout | met |
| Standby rail current, fast, 85 C, 3.6 V (extracted) (standby_hot) | at most 5 | 0.28147 | uA | ff | extracted layout | met |
| Hot standby rail current, stretch (standby_hot_stretch) | at most 2 | 0.28147 | uA | ff | extracted layout | met (stretch) |
| Peak rail voltage, 2 kV HBM, typical (transistors) (hbm_peak_typ) | at most 6 | 3.9631 | V | tt | extracted layout | met |
| Peak rail voltage, 2 kV HBM, every corner (extracted) (hbm_peak) | at most 6 | 4.2622 | V | ss_rclow temp=85 | extracted layout | met |
| Peak rail voltage, 2 kV HBM, stretch (hbm_peak_stretch) | at most 5 | 4.2622 | V | ss_rclow temp=85 | extracted layout | met (stretch) |
| Time the clamp current stays above 10% of its peak after the 7 V step, every corner (extracted) (step_on_time) | at least 1 | 1.2408 | us | ss_rclow | extracted layout | met |
| Peak clamp current during a 10 us ramp from 0 V to the supply, every corner (transistors) (wake_clamp_current) | at most 1 | 0.0085348 | mA | ff_rchigh | extracted layout | met |
| Mid-rail over supply 100 us after the ramp, every corner (transistors) (mid_rail) | at least 0.45, at most 0.55 | 0.50584 |  | ff | extracted layout | met |
| Mid-rail over supply 100 us after the ramp, with mismatch (transistors) (mid_rail_mismatch) | at least 0.45, at most 0.55 | 0.50748 |  | ff, 3sigma of 10 samples | extracted layout | met |
| Largest gate-source, gate-drain, gate-bulk or drain-source voltage at DC and during wake-up, every corner (transistors) (stress) | at most 1.98 | 1.8516 | V | ff | extracted layout | met |
| Largest device voltage at DC and during wake-up, with mismatch (transistors) (stress_mismatch) | at most 1.98 | 1.8617 | V | ff, 3sigma of 10 samples | extracted layout | met |
| Model HBM peak voltage against the transistors, every corner (model_agreement) | at most 10 | 5.1422 | % | ss_rclow | model | met |
| Largest device voltage over a 0.1 us power-down from the supply, every corner (transistors) (wake_down_stress) | at most 1.98 | 1.8734 | V | ff_rchigh | extracted layout | met |
| Largest device voltage through a 5 us supply ramp, twice the specification's rate, with and without MU's p-well junction (ramp5_stress) | at most 1.98 | 1.8636 | V | ff_rchigh pwell=0 ramp=5u | extracted layout | met |
| Peak clamp current through a 5 us supply ramp, twice the specification's rate, with and without MU's p-well junction (ramp5_clamp_current) | at most 1 | 0.017042 | mA | ff_rchigh pwell=0.8p ramp=5u | extracted layout | met |
| HBM bench peak current over 0.65 A per kV, so that 2 kV delivers the 1.3 A that the peak rail voltage is held at (hbm_drive) | at least 1 | 1.0026 |  | ss_rclow temp=85 | extracted layout | met |
| Largest gate-source, gate-drain or gate-bulk voltage of every MOS of the simulated netlist over the 2 kV HBM, every corner at 0 and 85 C (hbm_gate_stress) | at most 3 | 2.4915 | V | ss temp=85 | extracted layout | met |
| Peak rail voltage, 2 kV HBM, every corner at 0 and 85 C, within the budget that leaves room for the I/O pad's up diode (hbm_peak_pad_budget) | at most 4.6 | 4.2622 | V | ss_rclow temp=85 | extracted layout | met |
| Peak rail voltage over 1 us, 2 kV HBM into the rail held at the corner's supply through 10 nH and 10 Ohm or 1 kOhm, every corner at 0 and 85 C (powered_hbm_peak) | at most 6 | 5.6139 | V | ss_rclow powered=1 r_supply=1k temp=0 | extracted layout | met |
| Largest gate oxide voltage of every MOS over 1 us, 2 kV HBM into the rail held through 10 nH and 10 Ohm or 1 kOhm, every corner at 0 and 85 C (powered_gate_stress) | at most 3 | 2.7978 | V | ss_rclow powered=1 r_supply=1k temp=0 | extracted layout | met |
| Time from the 2 kV HBM into the rail held through 10 Ohm and 10 nH to the rail current's last fall below 10 uA, in a 6 us run, where a clamp still on at its end is given the run's length, every corner at 0 and 85 C (powered_release) | at most 5 | 4.1817 | us | ss powered=1 release=1 temp=85 | extracted layout | met |
| Largest DRV over 10 us of a 3.0 to 3.6 V square supply at 50 MHz with 1 ns edges through 1 Ohm, every corner: the clamp's gate stays off (noise_drv) | at most 0.5 | 0.37442 | V | ss | extracted layout | met |
| Average rail current over the last 50 cycles of the 10 us square supply, every corner: supply noise does not turn the clamp on (noise_rail_current) | at most 10 | 3.7291 | uA | ff_rchigh | extracted layout | met |
| Largest device voltage at DC and through the 10 us supply ramp, every corner, with 80 mV of margin (stress_margin) | at most 1.9 | 1.8516 | V | ff | extracted layout | met |
| Largest device voltage at DC and through a 5 us supply ramp, with and without MU's p-well junction, with 80 mV of margin (ramp5_stress_margin) | at most 1.9 | 1.8636 | V | ff_rchigh pwell=0 ramp=5u | extracted layout | met |
| Largest device voltage at DC and during wake-up, with mismatch, with 80 mV of margin (stress_margin_mismatch) | at most 1.9 | 1.8617 | V | ff, 3sigma of 10 samples | extracted layout | met |
| Peak clamp current through a 2 us supply ramp to 3.6 V, with and without MU's p-well junction, every corner (ramp2_clamp_current) | at most 1 | 0.070109 | mA | ff_rchigh pwell=0 ramp=2u vdd=3.6 | extracted layout | met |
| Largest device voltage at DC and through a 2 us supply ramp to 3.6 V, with and without MU's p-well junction, every corner (ramp2_stress) | at most 1.98 | 1.9393 | V | ff_rchigh pwell=0 ramp=2u vdd=3.6 | extracted layout | met |
| Largest rail ripple over 70 to 90% of each 100 ns TLP pulse, 0.1 to 2.6 A, peak to peak about a straight line: the loop through the driver and ML settles without a sustained oscillation (tlp_ringing) | at most 20 | 17.785 | mV | ss | extracted layout | met |
| As tlp_ringing, with a 1 ns rise on every pulse (tlp_ringing_fast_edge) | at most 20 | 13.394 | mV | ss rise=1n | extracted layout | met |
| Pad voltage at 1.3 A, averaged over 70 to 90% of a 100 ns TLP pulse with a 10 ns rise, every corner (tlp_clamp_v) | at most 4.75 | 4.2964 | V | ss_rclow | extracted layout | met |
| Model's peak rail voltage under the 2 kV HBM, from the clamp and driver tables and the fitted trigger at the corner, within the pad's budget (model_hbm_peak) | at most 4.6 | 4.2818 | V | ss_rclow | model | met |

The drawn blocks, each from its own `signoff run signoff/NAME.toml` on its extraction:

**gomrail_macro**

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Peak rail voltage under the 2 kV HBM pulse, with the whole macro extracted (macro_hbm_peak) | at most 6 | 4.0732 | V | ss_rclow | extracted layout | met |

**gomrail_bias**

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Mid-rail over supply 100 us after the 10 us ramp, with this block extracted (bias_mid_rail) | at least 0.45, at most 0.55 | 0.49253 |  | ss_rclow | extracted layout | met |

**gomrail_clamp**

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Peak rail voltage under the 2 kV HBM pulse, with this block extracted (clamp_hbm_peak) | at most 6 | 4.0486 | V | ss_rclow | extracted layout | met |

**gomrail_detect**

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Time the clamp current stays above 10% of its peak after the 7 V step, with this block extracted (detect_on_time) | at least 1 | 1.2218 | us | ss_rclow | extracted layout | met |

**gomrail_driver**

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Peak rail voltage under the 2 kV HBM pulse, with this block extracted (driver_hbm_peak) | at most 6 | 4.0412 | V | ss_rclow | extracted layout | met |

The supply and temperature crossings, from `signoff run signoff/gomrail_crossings.toml`:

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Peak rail voltage under the 2 kV HBM pulse, at the crossings (crossing_hbm_peak) | at most 6 | 4.2448 | V | ss_hot_lowv | extracted layout | met |
| Peak clamp current during a 10 us ramp from 0 V to the supply, at the crossings (transistors) (crossing_wake_clamp_current) | at most 1 | 0.0083941 | mA | sf_hot | extracted layout | met |
| Mid-rail over supply 100 us after the ramp, at the crossings (transistors) (crossing_mid_rail) | at least 0.45, at most 0.55 | 0.50367 |  | ff_hot_lowv | extracted layout | met |
| Largest gate-source, gate-drain, gate-bulk or drain-source voltage at DC and during wake-up, at the crossings (transistors) (crossing_stress) | at most 1.98 | 1.859 | V | sf_hot | extracted layout | met |
| Largest device voltage at DC and during wake-up, at the crossings, with 80 mV of margin (crossing_stress_margin) | at most 1.9 | 1.859 | V | sf_hot | extracted layout | met |

## Gate-oxide stress during HBM

The oxide measurement reads every MOS device of the simulated netlist and takes its largest gate-source, gate-drain or gate-bulk voltage over the 2 kV discharge, against a target of 3 V (rows hbm_gate_stress and powered_gate_stress). Each line is the worst run of its corner over 0 and 85 C, from the hbm bench of `signoff run signoff/gomrail.toml`, with the device, pair and nets that the run's post.log names.

| Corner | Rail | Gate voltage (V) | Device | Pair | Nets | Time | Run | Source |
|---|---|---|---|---|---|---|---|---|
| ff | unpowered | 2.062 | xdut.xclamp.x2 | gate-source | gate on xdut.drv, source on 0 | 14.2534 ns | `hbm/ff_temp_85` | extracted layout |
| ff | powered | 2.662 | xdut.xdriver.x62 | gate-bulk | gate on xdut.vmid, bulk on 0 | 0.892816 ns | `hbm/ff_powered_1_r_supply_1k_temp_85` | extracted layout |
| ff_rchigh | unpowered | 2.075 | xdut.xclamp.x2 | gate-source | gate on xdut.drv, source on 0 | 14.1899 ns | `hbm/ff_rchigh_temp_85` | extracted layout |
| ff_rchigh | powered | 2.606 | xdut.xdriver.x62 | gate-bulk | gate on xdut.vmid, bulk on 0 | 0.988974 ns | `hbm/ff_rchigh_powered_1_r_supply_1k_temp_85` | extracted layout |
| ss | unpowered | 2.492 | xdut.xclamp.x2 | gate-source | gate on xdut.drv, source on 0 | 14.8772 ns | `hbm/ss_temp_85` | extracted layout |
| ss | powered | 2.439 | xdut.xdriver.x62 | gate-bulk | gate on xdut.vmid, bulk on 0 | 1.05123 ns | `hbm/ss_powered_1_r_supply_1k_temp_0` | extracted layout |
| ss_rclow | unpowered | 2.487 | xdut.xclamp.x2 | gate-source | gate on xdut.drv, source on 0 | 15.041 ns | `hbm/ss_rclow_temp_85` | extracted layout |
| ss_rclow | powered | 2.798 | xdut.xdriver.x62 | gate-bulk | gate on xdut.vmid, bulk on 0 | 0.941619 ns | `hbm/ss_rclow_powered_1_r_supply_1k_temp_0` | extracted layout |
| tt | unpowered | 2.307 | xdut.xclamp.x2 | gate-source | gate on xdut.drv, source on 0 | 14.6114 ns | `hbm/tt_temp_85` | extracted layout |
| tt | powered | 2.569 | xdut.xdriver.x62 | gate-bulk | gate on xdut.vmid, bulk on 0 | 1.04585 ns | `hbm/tt_powered_1_r_supply_1k_temp_0` | extracted layout |

## HBM into a powered rail

In operation the rail is at the supply when a discharge arrives, so the detector's capacitor is charged and the taps sit at their DC points. The hbm bench with powered=1 holds the pad at the corner's supply through 10 nH and either 10 Ohm or 1 kOhm, a board regulator behind package, bond wire and trace that sinks either some of the discharge or almost none of it. The network is the bench's estimate of what surrounds the macro, not part of the macro, and on-chip decoupling is left out, because it would take part of the discharge from the clamp. Once DRV rises, the driver's hold pulls the detector's resistor midpoint down, so the clamp stays on for the hold's time constant whatever the supply can sink, and lets go afterwards (row powered_release, the rail current under 10 uA within 5 us with the 10 Ohm network).

Each line is the worst run of its corner over 0 and 85 C (row powered_hbm_peak, at most 6 V), from the hbm bench of `signoff run signoff/gomrail.toml`. The supply network's current is read where the discharge current peaks, and the clamp carries the rest of the crest.

| Corner | Supply resistance | Peak rail (V) | Start (V) | Pad at the crest (V) | Supply network at the crest (A) | Share of the crest (%) | Largest DRV (V) | Run | Source |
|---|---|---|---|---|---|---|---|---|---|
| ff | 1 kOhm | 5.364 | 3.60 | 4.899 | 0.001 | 0.1 | 1.380 | `hbm/ff_powered_1_r_supply_1k_temp_0` | extracted layout |
| ff_rchigh | 1 kOhm | 5.291 | 3.60 | 5.048 | 0.001 | 0.1 | 1.356 | `hbm/ff_rchigh_powered_1_r_supply_1k_temp_0` | extracted layout |
| ss | 1 kOhm | 4.922 | 3.00 | 4.529 | 0.002 | 0.1 | 1.818 | `hbm/ss_powered_1_r_supply_1k_temp_0` | extracted layout |
| ss_rclow | 1 kOhm | 5.614 | 3.60 | 4.913 | 0.001 | 0.1 | 2.032 | `hbm/ss_rclow_powered_1_r_supply_1k_temp_0` | extracted layout |
| tt | 1 kOhm | 5.176 | 3.30 | 4.714 | 0.001 | 0.1 | 1.701 | `hbm/tt_powered_1_r_supply_1k_temp_0` | extracted layout |

The powered waveform at tt, from the run `hbm/tt_powered_1_r_supply_1k_temp_0` (extracted layout), with the current that the supply network sinks:

![Powered HBM](datasheet_hbm_powered.png)

## Model agreement

2 kV HBM peak of the model against a transistor run (extracted layout) at the same corner, from `python3 -m gomrail.model sweep` on the parameters that the model bench wrote in `signoff run signoff/gomrail.toml`:

| Corner | Model peak (V) | Transistor peak (V) | Error (%) |
|---|---|---|---|
| ff | 4.026 | 3.936 | 2.3 |
| ff_rchigh | 3.977 | 3.917 | 1.5 |
| ss | 4.239 | 4.056 | 4.5 |
| ss_rclow | 4.282 | 4.072 | 5.1 |
| tt | 4.132 | 3.963 | 4.3 |

## I/O-pad diode pair

gomrail_pad (PAD, VDDH, VSS) is the diode pair of one I/O pad: DUP (sky130_fd_pr__diode_pd2nw_05v5, 27 p+ stripes of 0.85 x 58 um in an n-well on VDDH) from PAD to VDDH, and DDN (sky130_fd_pr__diode_pw2nd_05v5, 52 n+ stripes of 0.45 x 58 um in the substrate) from VSS to PAD, each in its guard rings, with an n-well bar on VDDH between them. One gomrail serves the pads of its rail, and each pad holds one gomrail_pad. Its views are cells/gomrail_pad.spice, build/layout/gomrail_pad.gds (top cell gomrail_pad) and build/lef/gomrail_pad.lef (`make lef`). The pins, placed by layout/gomrail_pad.tcl:

| Pin | Layer | Lower left (um) | Upper right (um) | Size (um) |
|---|---|---|---|---|
| PAD | met4 | 0.500, 1.000 | 4.500, 126.000 | 4.000 x 125.000 |
| VDDH | met4 | 75.270, 61.250 | 79.270, 126.000 | 4.000 x 64.750 |
| VSS | met4 | 75.270, 1.000 | 79.270, 59.250 | 4.000 x 58.250 |

The outline is 79.77 x 127.00 um (10,131 um2), so the cell fits beside one pad inside the kit's 80 x 200 um GPIO pad outline. The chip's PAD, VDDH and VSS wiring must land along the met4 buses, which carry the whole discharge.

Each path is a 2 kV HBM from the pad with the fourth terminal floating, every corner at 0 and 85 C, from the pad bench of `signoff run signoff/gomrail_pad.toml` on the extracted pad cell and the extracted macro, with the 0.5 Ohm rail bus and a wiring estimate of 0.04 Ohm a connection. In ngspice the kit's diode cards carry no series resistance to speak of (rs_int over the area in um2), so the bench adds each diode's on-resistance as estimated from its drawn stripes (0.276 Ohm for DUP and 0.395 Ohm for DDN, `python -m gomrail.padres`). The cards alone, at ss_rclow and 85 C, are printed beside.

| Path | Discharge | Route | Limit (V) | Worst (V) | Run | Card alone (V) | Run |
|---|---|---|---|---|---|---|---|
| PS | PAD positive to VSS | DUP, the VDDH bus, the rail clamp | 6 | 5.56 | ss_rclow est=1 path=1 temp=85 | 5.21 | ss_rclow est=0 path=1 temp=85 |
| NS | PAD negative to VSS | DDN | 2.5 | 1.53 | tt est=1 path=2 temp=0 | 0.90 | ss_rclow est=0 path=2 temp=85 |
| PD | PAD positive to VDDH | DUP | 2.5 | 1.49 | tt est=1 path=3 temp=0 | 0.94 | ss_rclow est=0 path=3 temp=85 |
| ND | PAD negative to VDDH | the rail clamp, DDN | 6 | 5.67 | ss_rclow est=1 path=4 temp=85 | 5.16 | ss_rclow est=0 path=4 temp=85 |

Every row of the pad's configuration:

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Pad voltage against VSS, 2 kV HBM with the pad positive, through DUP, the bus and the rail clamp, VDDH floating, every corner at 0 and 85 C (pad_ps_peak) | at most 6 | 5.5627 | V | ss_rclow est=1 path=1 temp=85 | extracted layout | met |
| Magnitude of the pad voltage against VSS, 2 kV HBM with the pad negative, through DDN alone, VDDH floating, every corner at 0 and 85 C (pad_ns_peak) | at most 2.5 | 1.5285 | V | tt est=1 path=2 temp=0 | extracted layout | met |
| Pad voltage against VDDH, 2 kV HBM with the pad positive, through DUP alone, VSS floating, every corner at 0 and 85 C (pad_pd_peak) | at most 2.5 | 1.4869 | V | tt est=1 path=3 temp=0 | extracted layout | met |
| Magnitude of the pad voltage against VDDH, 2 kV HBM with the pad negative, through the bus, the rail clamp and DDN, VSS floating, every corner at 0 and 85 C (pad_nd_peak) | at most 6 | 5.6735 | V | ss_rclow est=1 path=4 temp=85 | extracted layout | met |
| Largest gate-source, gate-drain or gate-bulk voltage of every MOS over the PS discharge, every corner at 0 and 85 C (pad_ps_gate_stress) | at most 3 | 2.492 | V | ss est=1 path=1 temp=85 | extracted layout | met |
| Largest gate-source, gate-drain or gate-bulk voltage of every MOS over the ND discharge, every corner at 0 and 85 C (pad_nd_gate_stress) | at most 3 | 2.4919 | V | ss est=1 path=4 temp=85 | extracted layout | met |
| As pad_ps_peak, with the kit's diode cards as they are and no series resistance added (pad_ps_peak_card) | at most 6 | 5.2055 | V | ss_rclow est=0 path=1 temp=85 | extracted layout | met (stretch) |
| As pad_ns_peak, with the kit's diode cards as they are and no series resistance added (pad_ns_peak_card) | at most 2.5 | 0.89926 | V | ss_rclow est=0 path=2 temp=85 | extracted layout | met (stretch) |
| As pad_pd_peak, with the kit's diode cards as they are and no series resistance added (pad_pd_peak_card) | at most 2.5 | 0.94376 | V | ss_rclow est=0 path=3 temp=85 | extracted layout | met (stretch) |
| As pad_nd_peak, with the kit's diode cards as they are and no series resistance added (pad_nd_peak_card) | at most 6 | 5.1611 | V | ss_rclow est=0 path=4 temp=85 | extracted layout | met (stretch) |
| Pad A against pad B, 2 kV HBM through A's DUP, the bus, the rail clamp and B's DDN, both rails floating (pad_to_pad_peak) | at most 6 | 7.0827 | V | ss_rclow est=1 pads=2 temp=0 | extracted layout | missed (stretch) |
| Pad capacitance at 1.65 V with VDDH at the supply and VSS at 0 V, from the pad's admittance at 1 MHz, the cell with its wiring (pad_cap) | at most 0.5 | 4.409 | pF | tt vpad=1.65 | extracted layout | missed |
| As pad_cap, with the pad at 0 V and at 3.3 V (pad_cap_ends) | at most 0.5 | 5.0118 | pF | tt vpad=0 | extracted layout | missed (stretch) |
| Magnitude of the pad current with the pad at 0 V and at VDDH, fast, 85 C, 3.6 V (pad_leak) | at most 10 | 3.016 | nA | ff bias=1 | extracted layout | met |
| Magnitude of the pad current with the pad at 3.3 V over a 3.0 V VDDH, fast, 85 C (pad_leak_above_rail) | at most 10 | 3648.3 | nA | ff bias=2 | extracted layout | missed |
| Model's PS pad peak at 2 kV, from the diodes' DC sweeps, the rail's TLP curve and the bench's series resistance, against the transistors' PS peak at the corner (model_pad_ps_error) | at most 10 | 4.1105 | % | ss_rclow | model | met |
| Area of the drawn macro, against the footprint of two of the kit's 80 x 200 um GPIO pad cells (macro_area) | at most 32000 | 96645 | um2 | the bounding box of gomrail | extracted layout | missed |

The pad voltage must stay between VSS - 0.3 V and VDDH + 0.3 V. At VDDH + 0.3 V DUP is forward-biased by 0.3 V, and at 85 C it then conducts microamps, far above the 10 nA of the leakage row, which stays open (signoff/pending). Capacitance and leakage from the padcap and padleak benches of the same run:

| Pad voltage | Capacitance, tt, 27 C (pF) | Leakage, ff, 85 C (nA) |
|---|---|---|
| 0 V | 5.01 | 2.9 |
| 1.65 V | 4.41 |  |
| 3.3 V | 4.62 |  |
| VDDH (3.6 V) |  | 3.0 |
| VDDH + 0.3 V (3.3 V on a 3.0 V rail) |  | 3648.3 |

Not modelled: DUP's vertical PNP to the substrate, which carries part of a PS discharge straight to VSS in silicon, and the n-well to substrate junctions, which have no kit model. Both would only add paths beside the simulated ones, so leaving them out errs on the safe side for PS and ND. Pad to pad (row pad_to_pad_peak) stacks DUP, the rail clamp and the other pad's DDN, and is printed only.

## Area

| Cell | Area (um2) | Against the kit clamp's 15,000 um2 | Run |
|---|---|---|---|
| gomrail | 96,645 | 6.44 x | `signoff run signoff/gomrail_macro.toml` |
| gomrail_bias | 64,936 | 4.33 x | `signoff run signoff/gomrail_bias.toml` |
| gomrail_clamp | 6,479 | 0.43 x | `signoff run signoff/gomrail_clamp.toml` |
| gomrail_detect | 4,676 | 0.31 x | `signoff run signoff/gomrail_detect.toml` |
| gomrail_driver | 10,104 | 0.67 x | `signoff run signoff/gomrail_driver.toml` |
| gomrail_pad | 10,131 | 0.68 x | `signoff run signoff/gomrail_pad.toml` |

## Integration

The macro is one top cell between VDDH and VSS. Its views are:

| View | File | Contents |
|---|---|---|
| SPICE | cells/gomrail.spice | subcircuit gomrail (VDDH VSS), which includes gomrail_bias.spice, gomrail_detect.spice, gomrail_driver.spice and gomrail_clamp.spice from its own folder |
| Extracted SPICE | build/pex/gomrail.spice, from `make pex` | the whole macro as Magic extracts it, parallel fingers merged, capacitance kept |
| GDS | build/layout/gomrail.gds, from `make layout` | top cell gomrail, with the four leaf cells placed in it |
| LEF | build/lef/gomrail.lef, from `make lef` | the abstract that Magic writes from the GDS: the outline, VDDH and VSS as power and ground pins, and every other shape as obstruction |

A testbench includes cells/gomrail.spice and the kit's device models at its corner, and instantiates gomrail with its two pins.

The pins are placed by layout/gomrail.tcl, here in the macro's own frame:

| Pin | Layer | Lower left (um) | Upper right (um) | Size (um) |
|---|---|---|---|---|
| VSS | met5 | 593.000, 0.000 | 726.000, 24.700 | 133.000 x 24.700 |
| VDDH | met5 | 593.000, 32.200 | 726.000, 64.000 | 133.000 x 31.800 |

The outline is 864.250 x 111.825 um (96,645 um2), from -0.125, -0.125 to 864.125, 111.700 um in the same frame, as build/layout/gomrail.gds bounds the cell and `signoff run signoff/gomrail_macro.toml` measures its area.

The chip's VDDH and VSS buses must land on the stripes along their length, not at an end, because the whole discharge leaves the clamp through them. Every rating assumes at most 0.5 Ohm of bus in series between the pad and VDDH, as every bench has.

The ratings cover these discharges:

| Discharge | Rail | Covered by |
|---|---|---|
| 2 kV HBM, VDDH positive to VSS | unpowered | rows hbm_peak, hbm_peak_pad_budget, hbm_gate_stress |
| 2 kV HBM, VDDH positive to VSS | held at the supply through 10 nH and 10 Ohm or 1 kOhm | rows powered_hbm_peak, powered_gate_stress, powered_release. With a 2 ns current rise the powered peak exceeds 6 V at ss_rclow (failing). |
| 4 kV HBM, VDDH positive to VSS | unpowered | printed by the model bench and plotted below, not rated |
| HBM, VSS positive to VDDH | either | not simulated; the discharge takes the clamp's body diodes |
| CDM | either | not simulated |

## Curves

TLP I-V at three corners (extracted layout), from the runs `tlp/tt`, `tlp/ss_rclow` and `tlp/ff_rchigh` of `signoff run signoff/gomrail.toml`:

![TLP](datasheet_tlp.png)

2 kV HBM into the unpowered rail at tt, 27 C (extracted layout), from the run `hbm/tt` of the same sign-off:

![HBM](datasheet_hbm.png)

HBM peak against level to 8 kV, from the model (`python3 -m gomrail.model sweep --kv 1:8:0.5`), with the transistor points (extracted layout) that the model bench ran in `signoff run signoff/gomrail.toml`. A line ends where the rail passes the top of the model's clamp table (15 V), because the channels alone, with no snapback in the kit's models, no longer hold it:

![HBM levels](datasheet_hbm_levels.png)

Standby current against temperature, from the model (`python3 -m gomrail.model leak`), with the transistor points (extracted layout) that the model bench ran:

![Leakage](datasheet_leakage.png)

Peak rail current against supply ramp time, from the model (`python3 -m gomrail.model ramp`), with the transistor points (extracted layout) of the 10 us and 5 us ramp rows (without the p-well junction) in `signoff run signoff/gomrail.toml`:

![Ramp](datasheet_ramp.png)
