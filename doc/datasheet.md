# Gomrail datasheet

This file is written by `make datasheet` (gomrail/datasheet.py) from the last `make signoff` and the model's sweeps, here on revision b1a1163; change the generator, not this file.

Gomrail is a power-rail ESD clamp for the 3.3 V I/O supply of a SKY130 chip, built only from
1.8 V thin-oxide devices. Every MOS device sits in a stack, so that no gate oxide or channel holds more
than 1.98 V at DC or during the supply ramp. An RC detector drives a stacked inverter, which turns on a
cascoded pair of wide nfets from VDDH to VSS for about a microsecond after a fast edge. A diode string
and a MIM ladder hold the stack's taps at thirds of the rail.

## Pins

| Pin | Kind | Description |
|---|---|---|
| VDDH | supply | protected rail, 3.0 to 3.6 V; met5 stripe over the clamp's own VDDH band |
| VSS | ground | return of the discharge; met5 stripe over the clamp's own VSS band |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDDH | 3.0 to 3.6 V |
| Temperature | 0 to 85 C |
| Supply ramp from 0 V | 5 us or longer (rows ramp5_stress and ramp5_clamp_current below, transistors); 10 us is the specification's |
| HBM | 2 kV into the unpowered rail (1.3 A peak) |

The model's shortest tolerated ramp at each corner, from `python3 -m gomrail.model ramp`:

| Corner | Shortest ramp holding 1 mA and 1.98 V, model (us) |
|---|---|
| ff | 2.37 |
| ff_rchigh | 3.98 |
| ss | 1.33 |
| ss_rclow | 1 |
| tt | 1.41 |

## Specification

Every row of the specification and of the project, worst over its corners, from `signoff run signoff/gomrail.toml`. Source says whether the figure comes from the model, the schematic or the extracted layout (every leaf cell drawn and extracted).

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Standby rail current, typical, 27 C, 3.3 V (transistors) (standby_typ) | at most 0.5 | 0.003089 | uA | tt | extracted layout | met |
| Standby rail current, fast, 85 C, 3.6 V (extracted) (standby_hot) | at most 5 | 0.22292 | uA | ff | extracted layout | met |
| Hot standby rail current, stretch (standby_hot_stretch) | at most 2 | 0.22292 | uA | ff | extracted layout | met (stretch) |
| Peak rail voltage, 2 kV HBM, typical (transistors) (hbm_peak_typ) | at most 6 | 4.2735 | V | tt | extracted layout | met |
| Peak rail voltage, 2 kV HBM, every corner (extracted) (hbm_peak) | at most 6 | 4.5182 | V | ss temp=85 | extracted layout | met |
| Peak rail voltage, 2 kV HBM, stretch (hbm_peak_stretch) | at most 5 | 4.5182 | V | ss temp=85 | extracted layout | met (stretch) |
| Time the clamp current stays above 10% of its peak after the 7 V step, every corner (extracted) (step_on_time) | at least 1 | 1.3885 | us | ss_rclow | extracted layout | met |
| Peak clamp current during a 10 us ramp from 0 V to the supply, every corner (transistors) (wake_clamp_current) | at most 1 | 0.0069626 | mA | ff_rchigh | extracted layout | met |
| Mid-rail over supply 100 us after the ramp, every corner (transistors) (mid_rail) | at least 0.45, at most 0.55 | 0.49132 |  | ss_rclow | extracted layout | met |
| Mid-rail over supply 100 us after the ramp, with mismatch (transistors) (mid_rail_mismatch) | at least 0.45, at most 0.55 | 0.49125 |  | ff_rchigh, 3sigma of 10 samples | extracted layout | met |
| Largest gate-source, gate-drain, gate-bulk or drain-source voltage at DC and during wake-up, every corner (transistors) (stress) | at most 1.98 | 1.8807 | V | ff_rchigh | extracted layout | met |
| Largest device voltage at DC and during wake-up, with mismatch (transistors) (stress_mismatch) | at most 1.98 | 1.8815 | V | ff_rchigh, 3sigma of 10 samples | extracted layout | met |
| Model HBM peak voltage against the transistors, every corner (model_agreement) | at most 10 | 2.5985 | % | tt | model | met |
| Largest device voltage over a 0.1 us power-down from the supply, every corner (transistors) (wake_down_stress) | at most 1.98 | 1.8312 | V | ss_rclow | extracted layout | met |
| Largest device voltage through a 5 us supply ramp, twice the specification's rate, with and without MU's p-well junction (ramp5_stress) | at most 1.98 | 1.9455 | V | ff_rchigh pwell=0 ramp=5u | extracted layout | met |
| Peak clamp current through a 5 us supply ramp, twice the specification's rate, with and without MU's p-well junction (ramp5_clamp_current) | at most 1 | 0.014751 | mA | ff_rchigh pwell=0.8p ramp=5u | extracted layout | met |
| HBM bench peak current over 0.65 A per kV, so that 2 kV delivers the 1.3 A that the peak rail voltage is held at (hbm_drive) | at least 1 | 1.0025 |  | ss temp=85 | extracted layout | met |
| Largest rail ripple over 70 to 90% of each 100 ns TLP pulse, 0.1 to 2.6 A, peak to peak about a straight line: the loop through the driver and ML settles without a sustained oscillation (tlp_ringing) | at most 20 | 0.82618 | mV | ff | extracted layout | met |
| As tlp_ringing, with a 1 ns rise on every pulse (tlp_ringing_fast_edge) | at most 20 | 0.75018 | mV | ff rise=1n | extracted layout | met |
| Pad voltage at 1.3 A, averaged over 70 to 90% of a 100 ns TLP pulse with a 10 ns rise, every corner (tlp_clamp_v) | at most 4.75 | 4.1909 | V | ff_rchigh | extracted layout | met |

The drawn blocks, each from its own `signoff run signoff/NAME.toml` on its extraction:

**gomrail_macro**

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Peak rail voltage under the 2 kV HBM pulse, with the whole macro extracted (macro_hbm_peak) | at most 6 | 4.3018 | V | ff_rchigh | extracted layout | met |

**gomrail_bias**

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Mid-rail over supply 100 us after the 10 us ramp, with this block extracted (bias_mid_rail) | at least 0.45, at most 0.55 | 0.4898 |  | ss_rclow | extracted layout | met |

**gomrail_clamp**

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Peak rail voltage under the 2 kV HBM pulse, with this block extracted (clamp_hbm_peak) | at most 6 | 4.2701 | V | ff_rchigh | extracted layout | met |

**gomrail_detect**

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Time the clamp current stays above 10% of its peak after the 7 V step, with this block extracted (detect_on_time) | at least 1 | 1.3778 | us | ss_rclow | extracted layout | met |

**gomrail_driver**

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Peak rail voltage under the 2 kV HBM pulse, with this block extracted (driver_hbm_peak) | at most 6 | 4.2583 | V | ff_rchigh | extracted layout | met |

The supply and temperature crossings, from `signoff run signoff/gomrail_crossings.toml`:

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Peak rail voltage under the 2 kV HBM pulse, at the crossings (crossing_hbm_peak) | at most 6 | 4.5182 | V | ss_hot_lowv | extracted layout | met |
| Peak clamp current during a 10 us ramp from 0 V to the supply, at the crossings (transistors) (crossing_wake_clamp_current) | at most 1 | 0.0067773 | mA | sf_hot | extracted layout | met |
| Mid-rail over supply 100 us after the ramp, at the crossings (transistors) (crossing_mid_rail) | at least 0.45, at most 0.55 | 0.49116 |  | sf_hot | extracted layout | met |
| Largest gate-source, gate-drain, gate-bulk or drain-source voltage at DC and during wake-up, at the crossings (transistors) (crossing_stress) | at most 1.98 | 1.8747 | V | sf_hot | extracted layout | met |

## Model agreement

2 kV HBM peak of the model against a transistor run on the extracted cells at the same corner, from `python3 -m gomrail.model sweep` on the parameters that the model bench wrote in the last sign-off:

| Corner | Model peak (V) | Transistor peak (V) | Error (%) |
|---|---|---|---|
| ff | 4.182 | 4.285 | 2.4 |
| ff_rchigh | 4.190 | 4.302 | 2.6 |
| ss | 4.194 | 4.282 | 2.1 |
| ss_rclow | 4.196 | 4.275 | 1.8 |
| tt | 4.162 | 4.274 | 2.6 |

## Area

| Cell | Area (um2) | Against the kit clamp's 15,000 um2 | Run |
|---|---|---|---|
| gomrail | 85,999 | 5.73 x | `signoff run signoff/gomrail_macro.toml` |
| gomrail_bias | 64,936 | 4.33 x | `signoff run signoff/gomrail_bias.toml` |
| gomrail_clamp | 5,186 | 0.35 x | `signoff run signoff/gomrail_clamp.toml` |
| gomrail_detect | 4,676 | 0.31 x | `signoff run signoff/gomrail_detect.toml` |
| gomrail_driver | 5,224 | 0.35 x | `signoff run signoff/gomrail_driver.toml` |

## Curves

TLP I-V at three corners, from the tlp bench in `signoff run signoff/gomrail.toml`:

![TLP](datasheet_tlp.png)

2 kV HBM waveform at tt, from the hbm bench in the same run:

![HBM](datasheet_hbm.png)

HBM peak against level to 8 kV, from `python3 -m gomrail.model sweep --kv 1:8:0.5`, with the transistor points that the model bench ran. A line ends where the rail passes the top of the model's clamp table (15 V), because the channels alone, with no snapback in the kit's models, no longer hold it:

![HBM levels](datasheet_hbm_levels.png)

Standby current against temperature, from `python3 -m gomrail.model leak`, with the transistor points that the model bench ran:

![Leakage](datasheet_leakage.png)

Peak rail current against supply ramp time, from `python3 -m gomrail.model ramp`, with the transistor points of the 10 us and 5 us ramp rows (without the p-well junction) in the sign-off run:

![Ramp](datasheet_ramp.png)
