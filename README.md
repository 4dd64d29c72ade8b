# Gomrail

Gomrail is a power-rail ESD clamp for the 3.3 V I/O rail of a SKY130 chip, built only from 1.8 V thin-oxide devices (nfet_01v8, pfet_01v8) and the kit's res_high_po and cap_mim_m3_1. Every MOS device sits in a stack, so that no gate oxide or channel holds more than 1.98 V at DC or while the supply ramps. It holds the rail under 6 V at the 1.3 A peak of a 2 kV human-body-model discharge and draws nA in standby.

The technique is the high-voltage-tolerant stacked clamp of Chen, "Design of On-Chip ESD Protection Circuits with Consideration of Gate-Oxide Reliability", Chapter 4, with its substrate trigger replaced by a gate drive because ngspice has no snapback model. The discharge is carried by the channels of MU and ML alone.

```
 PAD --- R_bus 0.5 Ohm (bench) --- VDDH
                                     |
        +----------------+-----------+-----+-----------------+
        |                |                 |                 |
   +----+-----+     +----+-----+     +-----+------+     +----+-----+
   |   bias   |     |  detect  |     |   driver   |     |  clamp   |
   +-+--+--+--+     +----+-----+     +-+---+---+--+     +-+-----+--+
     |  |  |             | VRC         |   |   |  DRV     |     |
     |  |  |             +------------>+   |   +--------->+ ML  |
     |  |  +---- V23 --------------------->+                    |
     +--|------- V13 ------------------------->+                |
        +------- VMID ------------------------------------------+ MU
 VSS --- common to all four blocks
```

| Cell | Ports | Contents |
|---|---|---|
| gomrail_bias | VDDH V23 VMID V13 VSS | six diode-connected pfet_01v8 (4/4 um), each in its own n-well, and a MIM ladder of C, 2C, 2C, C (20.6 pF a half) |
| gomrail_detect | VDDH VRC VSS | 202 kOhm res_high_po to VRC, 2.9 pF MIM to VSS, a 20 x 20 um p+/n-well diode from VRC to VDDH |
| gomrail_driver | VDDH VRC V23 V13 DRV VSS | P1, P2, P3 (200, 2000, 1200 um at L = 0.25 um) in series from VDDH to DRV, gates on VRC, V23 and V13, and a 202 kOhm bleeder on DRV |
| gomrail_clamp | VDDH VMID DRV VSS | MU (3000 um, isolated p-well on VX, deep n-well on VDDH) over ML (3000 um), and 0.6 pF from VDDH to VX that keeps VX near VMID through the ramp |
| gomrail | VDDH VSS | the four cells above |

## Results

Every figure below is the worst over the corners of its row, on the schematic with estimated wire loads, from `signoff run signoff/gomrail.toml` on this revision. No cell is drawn yet, so the rows that the specification sets on the extracted layout are still open (see `signoff/pending`).

| Row | Limit | Worst | At |
|---|---|---|---|
| Standby rail current, tt, 27 C, 3.3 V | at most 0.5 uA | 0.0030 uA | tt |
| Standby rail current, ff, 85 C, 3.6 V | at most 5 uA (stretch 2 uA) | 0.222 uA | ff |
| Peak rail voltage, 2 kV HBM, tt | at most 6 V | 5.49 V | tt |
| Peak rail voltage, 2 kV HBM, every corner at 0 and 85 C | at most 6 V (stretch 5 V) | 5.84 V | ss_rclow, 0 C |
| Clamp on-time after the 7 V step | at least 1 us | 3.09 us | ss_rclow |
| Peak clamp current, 10 us ramp | at most 1 mA | 0.0067 mA | ff_rchigh |
| Mid-rail ratio 100 us after the ramp | 0.45 to 0.55 | 0.501 | ff_rchigh |
| Mid-rail ratio, 10 mismatch samples, 3 sigma | 0.45 to 0.55 | 0.501 | ff_rchigh |
| Largest device voltage, DC and ramp | at most 1.98 V | 1.844 V | ff_rchigh |
| Largest device voltage, 10 mismatch samples, 3 sigma | at most 1.98 V | 1.846 V | ff_rchigh |
| Largest device voltage, 0.1 us power-down | at most 1.98 V | 1.869 V | ss_rclow |
| HBM bench peak current at 2 kV | at least 1.3 A | 1.303 A | ss, 85 C |
| Model HBM peak against the transistors | within 10% | not built | |

The stretch HBM row (5 V) is missed at nine of ten corner points. The device figures behind the budgets are in the design notes.

## Getting started

Two commands do everything on a fresh machine of this kind. The first runs the main job, a 2 kV HBM discharge at tt, and the second runs the unit tests and the whole sign-off:

```
bash .ci/install && make hbm
bash .ci/install && make test
```

`.ci/install` installs what the project uses from Debian and PyPI (numpy, pytest). The specification names scipy for the model, which is not built yet, so it is not installed. ngspice 45, the sky130A kit under `$PDK_ROOT` and `signoff` come with the machine, and the script stops with a message when one of them is missing. CI runs `.ci/run`, which prints the pending list and calls `make test`. On the schematic the whole run took 21 s of wall time on 8 cores (`.ci/run` in a fresh clone of this revision).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, which judges every row of the specification over its corners and mismatch samples. Only a last line of SIGNOFF PASS is signed off. This revision ends in SIGNOFF OPEN, because everything that fails is on the pending list `signoff/pending`, which CI prints.

## Benches

| Target | Bench | Figures |
|---|---|---|
| `make leak` | supply at VDD through 1 Ohm, 200 us from the operating point | leak.rail_ua |
| `make hbm` | 100 pF at KV * 1.07 kV, 7.5 uH, 1.5 kOhm and 0.5 Ohm into the unpowered rail, 10 ps steps | hbm.peak_rail_v, peak_current_a, drive_ratio, drv_1v_ns, ml_vgs_max_v, p1_vsg_max_v |
| `make step` | 0 to 7 V in 10 ns through 50 Ohm into the unpowered rail, 30 us | step.on_time_us, peak_ma |
| `make wake` | operating point at VDD, ramp from 0 V in RAMP, 100 us at VDD, 0.1 us power-down | wake.peak_clamp_ma, mid_ratio, stress_v, down_stress_v |
| `make devices` | nfet_01v8 and pfet_01v8 at W/L = 5/0.15 | threshold, off and saturation currents |

Each target runs `signoff sim` on one bench. The variables CORNER (tt, ss, ff, ff_rchigh or ss_rclow, default tt), TEMP, VDD, KV, RAMP and SAMPLES pass through, for example `make hbm KV=2 CORNER=ss TEMP=85` or `make wake RAMP=10u`. An unknown corner or a value that is not a number stops the target before anything runs. Logs and decks land in `build/signoff/gomrail.sim.BENCH/`.

The HBM charge is raised by 7% because the tester's 7.5 uH holds a 2 kV discharge to 1.22 A, and the limit is set at a 1.3 A peak. The project's own row `hbm_drive` fails a run whose peak current falls short. The on-time ends at the first downward crossing of 10% of the peak current after the current first passes it, so a clamp that drops out and fires again fails. The stress measurement takes every MOS device from the simulated netlist and fails when it cannot measure one of them.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a cell, the macro, and `ladder.py`, which types out the MIM ladder in gomrail_bias |
| benches/ | ngspice decks |
| gomrail/ | the stress and on-time measurements, the raw-file and netlist readers, and the make argument check |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | design notes, the design review table and the failure log |
