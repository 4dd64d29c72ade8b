# Gomrail datasheet

This file is written by `make datasheet` (gomrail/datasheet.py) from the last `make signoff` and the model's sweeps, here on revision 40c4a52; change the generator, not this file.

Gomrail is a power-rail ESD clamp for the 3.3 V I/O supply of a SKY130 chip, built only from
1.8 V thin-oxide devices. Every MOS device sits in a stack, so that no gate oxide or channel holds more
than 1.98 V at DC or during the supply ramp. An RC detector drives a stacked inverter, which turns on a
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
| Temperature | 0 to 85 C |
| Supply ramp from 0 V | 5 us or longer (rows ramp5_stress and ramp5_clamp_current below, transistors); 10 us is the specification's |
| HBM | 2 kV (1.3 A peak), VDDH positive to VSS, into the unpowered rail and into the rail held at the supply |

The model's shortest tolerated ramp at each corner, from `python3 -m gomrail.model ramp`:

| Corner | Shortest ramp holding 1 mA and 1.98 V, model (us) |
|---|---|
| ff | 1.78 |
| ff_rchigh | 3.76 |
| ss | 1.33 |
| ss_rclow | 0.944 |
| tt | 1.41 |

## Specification

Every row of the specification and of the project, worst over its corners, from `signoff run signoff/gomrail.toml`. Source says whether the figure comes from the model, the schematic or the extracted layout (every leaf cell drawn and extracted).

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Standby rail current, typical, 27 C, 3.3 V (transistors) (standby_typ) | at most 0.5 | 0.0035549 | uA | tt | extracted layout | met |
| Standby rail current, fast, 85 C, 3.6 V (extracted) (standby_hot) | at most 5 | 0.2564 | uA | ff | extracted layout | met |
| Hot standby rail current, stretch (standby_hot_stretch) | at most 2 | 0.2564 | uA | ff | extracted layout | met (stretch) |
| Peak rail voltage, 2 kV HBM, typical (transistors) (hbm_peak_typ) | at most 6 | 4.0723 | V | tt | extracted layout | met |
| Peak rail voltage, 2 kV HBM, every corner (extracted) (hbm_peak) | at most 6 | 4.3853 | V | ss_rclow temp=85 | extracted layout | met |
| Peak rail voltage, 2 kV HBM, stretch (hbm_peak_stretch) | at most 5 | 4.3853 | V | ss_rclow temp=85 | extracted layout | met (stretch) |
| Time the clamp current stays above 10% of its peak after the 7 V step, every corner (extracted) (step_on_time) | at least 1 | 1.2966 | us | ss_rclow | extracted layout | met |
| Peak clamp current during a 10 us ramp from 0 V to the supply, every corner (transistors) (wake_clamp_current) | at most 1 | 0.0086685 | mA | ff_rchigh | extracted layout | met |
| Mid-rail over supply 100 us after the ramp, every corner (transistors) (mid_rail) | at least 0.45, at most 0.55 | 0.52067 |  | ff | extracted layout | met |
| Mid-rail over supply 100 us after the ramp, with mismatch (transistors) (mid_rail_mismatch) | at least 0.45, at most 0.55 | 0.52208 |  | ff, 3sigma of 10 samples | extracted layout | met |
| Largest gate-source, gate-drain, gate-bulk or drain-source voltage at DC and during wake-up, every corner (transistors) (stress) | at most 1.98 | 1.9481 | V | ss_rclow | extracted layout | met |
| Largest device voltage at DC and during wake-up, with mismatch (transistors) (stress_mismatch) | at most 1.98 | 1.9559 | V | ss_rclow, 3sigma of 10 samples | extracted layout | met |
| Model HBM peak voltage against the transistors, every corner (model_agreement) | at most 10 | 2.3592 | % | ss | model | met |
| Largest device voltage over a 0.1 us power-down from the supply, every corner (transistors) (wake_down_stress) | at most 1.98 | 1.8944 | V | ff_rchigh | extracted layout | met |
| Largest device voltage through a 5 us supply ramp, twice the specification's rate, with and without MU's p-well junction (ramp5_stress) | at most 1.98 | 1.9481 | V | ss_rclow pwell=0 ramp=5u | extracted layout | met |
| Peak clamp current through a 5 us supply ramp, twice the specification's rate, with and without MU's p-well junction (ramp5_clamp_current) | at most 1 | 0.018388 | mA | ff_rchigh pwell=0.8p ramp=5u | extracted layout | met |
| HBM bench peak current over 0.65 A per kV, so that 2 kV delivers the 1.3 A that the peak rail voltage is held at (hbm_drive) | at least 1 | 1.0026 |  | ss_rclow temp=85 | extracted layout | met |
| Largest gate-source, gate-drain or gate-bulk voltage of every MOS of the simulated netlist over the 2 kV HBM, every corner at 0 and 85 C (hbm_gate_stress) | at most 3 | 2.5662 | V | ss temp=85 | extracted layout | met |
| Peak rail voltage, 2 kV HBM, every corner at 0 and 85 C, within the budget that leaves room for the I/O pad's up diode (hbm_peak_pad_budget) | at most 4.6 | 4.3853 | V | ss_rclow temp=85 | extracted layout | met |
| Peak rail voltage, 2 kV HBM into the rail held at the corner's supply through 10 Ohm and 10 nH, every corner at 0 and 85 C (powered_hbm_peak) | at most 6 | 5.5939 | V | ss_rclow powered=1 temp=0 | extracted layout | met |
| Largest gate oxide voltage of every MOS over the 2 kV HBM into the powered rail, every corner at 0 and 85 C (powered_gate_stress) | at most 3 | 2.6602 | V | ss_rclow powered=1 temp=0 | extracted layout | met |
| Largest rail ripple over 70 to 90% of each 100 ns TLP pulse, 0.1 to 2.6 A, peak to peak about a straight line: the loop through the driver and ML settles without a sustained oscillation (tlp_ringing) | at most 20 | 5.9947 | mV | ss_rclow | extracted layout | met |
| As tlp_ringing, with a 1 ns rise on every pulse (tlp_ringing_fast_edge) | at most 20 | 3.024 | mV | tt rise=1n | extracted layout | met |
| Pad voltage at 1.3 A, averaged over 70 to 90% of a 100 ns TLP pulse with a 10 ns rise, every corner (tlp_clamp_v) | at most 4.75 | 4.6068 | V | ff | extracted layout | met |
| Model's peak rail voltage under the 2 kV HBM, from the clamp and driver tables and the fitted trigger at the corner, within the pad's budget (model_hbm_peak) | at most 4.6 | 4.2487 | V | ss_rclow | model | met |

The drawn blocks, each from its own `signoff run signoff/NAME.toml` on its extraction:

**gomrail_macro**

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Peak rail voltage under the 2 kV HBM pulse, with the whole macro extracted (macro_hbm_peak) | at most 6 | 4.1624 | V | ss_rclow | extracted layout | met |

**gomrail_bias**

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Mid-rail over supply 100 us after the 10 us ramp, with this block extracted (bias_mid_rail) | at least 0.45, at most 0.55 | 0.51373 |  | ff_rchigh | extracted layout | met |

**gomrail_clamp**

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Peak rail voltage under the 2 kV HBM pulse, with this block extracted (clamp_hbm_peak) | at most 6 | 4.138 | V | ss_rclow | extracted layout | met |

**gomrail_detect**

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Time the clamp current stays above 10% of its peak after the 7 V step, with this block extracted (detect_on_time) | at least 1 | 1.284 | us | ss_rclow | extracted layout | met |

**gomrail_driver**

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Peak rail voltage under the 2 kV HBM pulse, with this block extracted (driver_hbm_peak) | at most 6 | 4.1307 | V | ss_rclow | extracted layout | met |

The supply and temperature crossings, from `signoff run signoff/gomrail_crossings.toml`:

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Peak rail voltage under the 2 kV HBM pulse, at the crossings (crossing_hbm_peak) | at most 6 | 4.3675 | V | ss_hot_lowv | extracted layout | met |
| Peak clamp current during a 10 us ramp from 0 V to the supply, at the crossings (transistors) (crossing_wake_clamp_current) | at most 1 | 0.0084602 | mA | sf_hot | extracted layout | met |
| Mid-rail over supply 100 us after the ramp, at the crossings (transistors) (crossing_mid_rail) | at least 0.45, at most 0.55 | 0.51526 |  | ff_hot_lowv | extracted layout | met |
| Largest gate-source, gate-drain, gate-bulk or drain-source voltage at DC and during wake-up, at the crossings (transistors) (crossing_stress) | at most 1.98 | 1.9615 | V | sf_hot | extracted layout | met |

## Gate-oxide stress during HBM

The oxide measurement reads every MOS device of the simulated netlist and takes its largest gate-source, gate-drain or gate-bulk voltage over the 2 kV discharge, against a target of 3 V (rows hbm_gate_stress and powered_gate_stress). Each line is the worst run of its corner over 0 and 85 C, from the hbm bench of `signoff run signoff/gomrail.toml`, with the device, pair and nets that the run's post.log names.

| Corner | Rail | Gate voltage (V) | Device | Pair | Nets | Time | Run | Source |
|---|---|---|---|---|---|---|---|---|
| ff | unpowered | 2.154 | xdut.xclamp.x3 | gate-drain | gate on xdut.drv, drain on 0 | 13.2299 ns | `hbm/ff_temp_85` | extracted layout |
| ff | powered | 2.584 | xdut.xclamp.x0 | gate-source | gate on xdut.vmid, source on vddh | 288.266 ns | `hbm/ff_powered_1_temp_0` | extracted layout |
| ff_rchigh | unpowered | 2.178 | xdut.xclamp.x3 | gate-drain | gate on xdut.drv, drain on 0 | 13.507 ns | `hbm/ff_rchigh_temp_85` | extracted layout |
| ff_rchigh | powered | 2.398 | xdut.xclamp.x0 | gate-source | gate on xdut.vmid, source on vddh | 1.64602 ns | `hbm/ff_rchigh_powered_1_temp_0` | extracted layout |
| ss | unpowered | 2.566 | xdut.xclamp.x3 | gate-drain | gate on xdut.drv, drain on 0 | 14.1054 ns | `hbm/ss_temp_85` | extracted layout |
| ss | powered | 2.186 | xdut.xclamp.x0 | gate-source | gate on xdut.vmid, source on vddh | 1.17787 ns | `hbm/ss_powered_1_temp_0` | extracted layout |
| ss_rclow | unpowered | 2.551 | xdut.xclamp.x3 | gate-drain | gate on xdut.drv, drain on 0 | 13.8578 ns | `hbm/ss_rclow_temp_85` | extracted layout |
| ss_rclow | powered | 2.660 | xdut.xclamp.x0 | gate-source | gate on xdut.vmid, source on vddh | 275.205 ns | `hbm/ss_rclow_powered_1_temp_0` | extracted layout |
| tt | unpowered | 2.380 | xdut.xclamp.x3 | gate-drain | gate on xdut.drv, drain on 0 | 13.7051 ns | `hbm/tt_temp_85` | extracted layout |
| tt | powered | 2.360 | xdut.xclamp.x0 | gate-source | gate on xdut.vmid, source on vddh | 299.725 ns | `hbm/tt_powered_1_temp_0` | extracted layout |

## HBM into a powered rail

In operation the rail is at the supply when a discharge arrives, so the detector's capacitor is charged and the taps sit at their DC points. The hbm bench with powered=1 holds the pad at the corner's supply through 10 Ohm and 10 nH, a board regulator behind package, bond wire and trace. The network is the bench's estimate of what surrounds the macro, not part of the macro, and on-chip decoupling is left out, because it would take part of the discharge from the clamp.

Each line is the worst run of its corner over 0 and 85 C (row powered_hbm_peak, at most 6 V), from the hbm bench of `signoff run signoff/gomrail.toml`. The supply network's current is read where the discharge current peaks, and the clamp carries the rest of the crest.

| Corner | Peak rail (V) | Start (V) | Pad at the crest (V) | Supply network at the crest (A) | Share of the crest (%) | Largest DRV (V) | Run | Source |
|---|---|---|---|---|---|---|---|---|
| ff | 5.405 | 3.60 | 5.293 | 0.170 | 13.0 | 1.322 | `hbm/ff_powered_1_temp_0` | extracted layout |
| ff_rchigh | 5.267 | 3.60 | 5.238 | 0.164 | 12.6 | 1.330 | `hbm/ff_rchigh_powered_1_temp_0` | extracted layout |
| ss | 4.762 | 3.00 | 4.723 | 0.173 | 13.3 | 1.690 | `hbm/ss_powered_1_temp_0` | extracted layout |
| ss_rclow | 5.594 | 3.60 | 5.385 | 0.179 | 13.7 | 1.646 | `hbm/ss_rclow_powered_1_temp_0` | extracted layout |
| tt | 5.034 | 3.30 | 5.008 | 0.171 | 13.1 | 1.576 | `hbm/tt_powered_1_temp_0` | extracted layout |

The powered waveform at tt, from the run `hbm/tt_powered_1_temp_0` (extracted layout), with the current that the supply network sinks:

![Powered HBM](datasheet_hbm_powered.png)

## Model agreement

2 kV HBM peak of the model against a transistor run (extracted layout) at the same corner, from `python3 -m gomrail.model sweep` on the parameters that the model bench wrote in `signoff run signoff/gomrail.toml`:

| Corner | Model peak (V) | Transistor peak (V) | Error (%) |
|---|---|---|---|
| ff | 4.056 | 4.140 | 2.0 |
| ff_rchigh | 4.040 | 4.103 | 1.5 |
| ss | 4.248 | 4.150 | 2.4 |
| ss_rclow | 4.249 | 4.163 | 2.1 |
| tt | 4.133 | 4.072 | 1.5 |

## Area

| Cell | Area (um2) | Against the kit clamp's 15,000 um2 | Run |
|---|---|---|---|
| gomrail | 85,999 | 5.73 x | `signoff run signoff/gomrail_macro.toml` |
| gomrail_bias | 64,936 | 4.33 x | `signoff run signoff/gomrail_bias.toml` |
| gomrail_clamp | 5,833 | 0.39 x | `signoff run signoff/gomrail_clamp.toml` |
| gomrail_detect | 4,676 | 0.31 x | `signoff run signoff/gomrail_detect.toml` |
| gomrail_driver | 6,416 | 0.43 x | `signoff run signoff/gomrail_driver.toml` |

## Integration

The macro is one top cell between VDDH and VSS. Its views are:

| View | File | Contents |
|---|---|---|
| SPICE | cells/gomrail.spice | subcircuit gomrail (VDDH VSS), which includes gomrail_bias.spice, gomrail_detect.spice, gomrail_driver.spice and gomrail_clamp.spice from its own folder |
| Extracted SPICE | build/pex/gomrail.spice, from `make pex` | the whole macro as Magic extracts it, parallel fingers merged, capacitance kept |
| GDS | build/layout/gomrail.gds, from `make layout` | top cell gomrail, with the four leaf cells placed in it |

A testbench includes cells/gomrail.spice and the kit's device models at its corner, and instantiates gomrail with its two pins.

The pins are placed by layout/gomrail.tcl, here in the macro's own frame:

| Pin | Layer | Lower left (um) | Upper right (um) | Size (um) |
|---|---|---|---|---|
| VSS | met5 | 593.000, 0.000 | 726.000, 18.500 | 133.000 x 18.500 |
| VDDH | met5 | 593.000, 26.000 | 726.000, 64.000 | 133.000 x 38.000 |

The outline is 769.050 x 111.825 um (85,999 um2), from -0.125, -0.125 to 768.925, 111.700 um in the same frame, as build/layout/gomrail.gds bounds the cell and `signoff run signoff/gomrail_macro.toml` measures its area.

The chip's VDDH and VSS buses must land on the stripes along their length, not at an end, because the whole discharge leaves the clamp through them. Every rating assumes at most 0.5 Ohm of bus in series between the pad and VDDH, as every bench has.

The ratings cover these discharges:

| Discharge | Rail | Covered by |
|---|---|---|
| 2 kV HBM, VDDH positive to VSS | unpowered | rows hbm_peak, hbm_peak_pad_budget, hbm_gate_stress |
| 2 kV HBM, VDDH positive to VSS | held at the supply through 10 Ohm and 10 nH | rows powered_hbm_peak, powered_gate_stress |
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
