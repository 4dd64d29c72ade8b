# Gomrail

Gomrail is a power-rail ESD clamp for the 3.3 V I/O rail of a SKY130 chip, built only from 1.8 V thin-oxide devices (nfet_01v8, pfet_01v8) and the kit's res_high_po, cap_mim_m3_1 and cap_mim_m3_2. Every MOS device sits in a stack, so that no gate oxide or channel holds more than 1.98 V at DC or while the supply ramps, on a steady supply. Supply ripple is not covered. On the noise bench's 3.0 to 3.6 V square, VMID drifts down while the ripple lasts, and MU's gate oxide and drain-source then exceed 1.98 V at the typical and hot corners (failing), though the clamp stays off. It holds the rail under 6 V at the 1.3 A peak of a 2 kV human-body-model discharge and draws nA in standby.

The technique is the high-voltage-tolerant stacked clamp of Chen, "Design of On-Chip ESD Protection Circuits with Consideration of Gate-Oxide Reliability", Chapter 4, with its substrate trigger replaced by a gate drive because ngspice has no snapback model. The discharge is carried by the channels of MU and ML alone.

```
 PAD --- R_bus 0.5 Ohm (bench) --- VDDH
                                     |
        +----------------+-----------+-----+-----------------+
        |                |                 |                 |
   +----+-----+     +----+-----+     +-----+------+     +----+-----+
   |   bias   |     |  detect  |     |   driver   |     |  clamp   |
   +-+--+--+--+     +--+---+---+     +-+-+-+---+--+     +-+-----+--+
     |  |  |          |   | VRC       | | |   |  DRV     |     |
     |  |  |          |   +---------->+ | |   +--------->+ ML  |
     |  |  |          +---- NR1 <-------+ |  (hold)             |
     |  |  +---- V23 --------------------->+                    |
     +--|------- V13 ------------------------->+                |
        +------- VMID ----------------------------------------+-+ MU
                                       (hold's upper gate) <--+
 VSS --- common to all four blocks
```

| Cell | Ports | Contents |
|---|---|---|
| gomrail_bias | VDDH V23 VMID V13 VSS | six diode-connected pfet_01v8 (4/4 um), each in its own n-well, and a MIM ladder of C, 2C, 2C, C in 48 stacked pairs (9.7 pF from VDDH to VSS) |
| gomrail_detect | VDDH VRC NR1 VSS | 81 kOhm res_high_po in two segments to VRC, with their midpoint NR1 brought out for the hold, 2.9 pF MIM to VSS, a 20 x 20 um p+/n-well diode from VRC to VDDH, and two diode-connected pfet_01v8 (20 um) from VDDH to VRC that limit P1's gate-source voltage |
| gomrail_driver | VDDH VRC NR1 V23 VMID V13 DRV VSS | P1, P2, P3 (200, 2000, 1200 um at L = 0.25 um) in series from VDDH to DRV, gates on VRC, V23 and V13, N1 and N2 tied to V23 and V13 through 101 kOhm, a 12.6 kOhm bleeder on DRV, 4.4 pF from VDDH to DRV, an 80 um pfet_01v8 from DRV to VSS with its gate on V13 that limits ML's gate, and the hold: two nfet_01v8 (8/0.25 um) from NR1 to VSS, the upper gated by VMID, the lower by HG, which follows DRV through 3.8 pF and decays through 808 kOhm |
| gomrail_clamp | VDDH VMID DRV VSS | MU (4000 um, isolated p-well on VX, deep n-well on VDDH) over ML (3600 um), and 101 kOhm from VX to VMID that keeps VX at the mid-rail through the ramp |
| gomrail | VDDH VSS | the four cells above, drawn as one top cell |
| gomrail_pad | PAD VDDH VSS | the I/O-pad diode pair, one a pad and apart from the macro: DUP (27 p+ stripes of 0.85 x 58 um in an n-well) from PAD to VDDH and DDN (52 n+ stripes of 0.45 x 58 um in the substrate) from VSS to PAD, in their guard rings with a VDDH n-well bar between them |

## Results

Every cell and the macro are drawn, and every row below runs the four leaf cells as their merged extractions (`make pex`). The figures are from the sign-off run in `.ci/run` on revision b2dbe90, in a fresh clone. Each figure is the worst over the corners of its row. The datasheet (`doc/datasheet.md`, written by `make datasheet`) gives every row with its source, the area, and the curves.

| Row | Limit | Figure | At | Source |
|---|---|---|---|---|
| Standby rail current, tt, 27 C, 3.3 V | at most 0.5 uA | 0.0039 uA | tt | extracted |
| Standby rail current, ff, 85 C, 3.6 V | at most 5 uA (stretch 2 uA) | 0.281 uA | ff | extracted |
| Peak rail voltage, 2 kV HBM, tt | at most 6 V | 3.96 V | tt | extracted |
| Peak rail voltage, 2 kV HBM, every corner at 0 and 85 C | at most 6 V (stretch 5 V) | 4.26 V | ss_rclow, 85 C | extracted |
| Peak rail voltage, 2 kV HBM, the whole macro extracted | at most 6 V | 4.07 V | ss_rclow | extracted macro |
| Clamp on-time after the 7 V step | at least 1 us | 1.24 us | ss_rclow | extracted |
| Peak clamp current, 10 us ramp | at most 1 mA | 0.0085 mA | ff_rchigh | extracted |
| Mid-rail ratio 100 us after the ramp | 0.45 to 0.55 | 0.506 | ff | extracted |
| Mid-rail ratio, 10 mismatch samples, 3 sigma | 0.45 to 0.55 | 0.507 | ff | extracted |
| Largest device voltage, DC and ramp | at most 1.98 V (own row 1.90 V) | 1.852 V | ff | extracted |
| Largest device voltage, 10 mismatch samples, 3 sigma | at most 1.98 V (own row 1.90 V) | 1.862 V | ff | extracted |
| Largest device voltage, 0.1 us power-down | at most 1.98 V | 1.873 V | ff_rchigh | extracted |
| Largest device voltage, 5 us ramp, with and without the p-well junction | at most 1.98 V (own row 1.90 V) | 1.864 V | ff_rchigh | extracted |
| Peak clamp current, 5 us ramp | at most 1 mA | 0.0170 mA | ff_rchigh | extracted |
| Largest device voltage, 2 us ramp to 3.6 V | at most 1.98 V | 1.939 V | ff_rchigh | extracted |
| Peak clamp current, 2 us ramp to 3.6 V | at most 1 mA | 0.070 mA | ff_rchigh | extracted |
| HBM bench peak current at 2 kV | at least 1.3 A | 1.303 A | ss_rclow, 85 C | extracted |
| Gate-oxide stress, 2 kV HBM, every MOS, every corner at 0 and 85 C | at most 3.0 V | 2.49 V | ss, 85 C | extracted |
| Peak rail voltage, 2 kV HBM, the pad's budget | at most 4.6 V | 4.26 V | ss_rclow, 85 C | extracted |
| Peak rail voltage over 1 us, 2 kV HBM into the powered rail, 10 Ohm and 1 kOhm | at most 6 V | 5.61 V | ss_rclow, 0 C, 1 kOhm | extracted |
| Gate-oxide stress over 1 us, 2 kV HBM into the powered rail | at most 3.0 V | 2.80 V | ss_rclow, 0 C, 1 kOhm | extracted |
| Release after the powered HBM, rail current under 10 uA, 10 Ohm | at most 5 us | 4.18 us | ss, 85 C | extracted |
| DRV on a 3.0 to 3.6 V square supply, 50 MHz, 1 ns edges | at most 0.5 V | 0.374 V | ss | extracted |
| Average rail current on that square supply | at most 10 uA | 3.76 uA | ff_rchigh | extracted |
| TLP ripple over 70 to 90% of each pulse, 10 ns and 1 ns rise | at most 20 mV | 17.8 mV | ss | extracted |
| TLP pad voltage at 1.3 A | at most 4.75 V | 4.30 V | ss_rclow | extracted |
| Model HBM peak against the transistors, 2 kV | within 10% | 5.14% | ss_rclow | model |
| Model HBM peak, 2 kV, the pad's budget | at most 4.6 V | 4.28 V | ss_rclow | model |

The power-down, 5 us and 2 us ramp, 1.90 V margin, HBM bench current, gate-oxide, pad budget, powered, release, noise, TLP and model peak rows are the project's own. The gate-voltage limiter holds ML's gate at one pfet threshold above V13 and P1's source-gate voltage at two diode drops, MU is 4000 um to win back the drive that the limited ML gate takes, and ML is 3600 um so that the two leak alike at DC. On a powered rail the retriggered hold resets the detector once DRV has risen, so the clamp stays on for about 3 us whatever the supply can sink, and lets go afterwards (design notes). While it holds, the clamp pulls the rail down to 1.5 to 2.3 V. The crossings of `signoff/gomrail_crossings.toml` (ff and ss at 3.0 V and 85 C, sf at 3.6 V and 85 C) meet every row, with 1.859 V of device stress at sf and a 4.24 V HBM peak at worst. Each drawn cell also meets its own row in its own configuration: 4.05 V HBM peak for the clamp and 4.04 V for the driver (ss_rclow), 1.22 us on-time for the detector and a 0.493 mid-rail ratio for the bias.

The I/O-pad diode pair gomrail_pad has its own configuration, `signoff/gomrail_pad.toml`, whose rows are the project's own and run on the extracted pad cell and the extracted macro. The figures below are from the sign-off runs in `.ci/run` on revisions 2047046 and d8bc005, which gave the same figures, as did `signoff sim signoff/gomrail_pad.toml pad padcap padleak padmodel` on revision 05956e5. Each path is a 2 kV HBM from the pad with the fourth terminal floating, every corner at 0 and 85 C, with each diode's on-resistance estimated from its drawn stripes (0.276 Ohm for DUP and 0.395 Ohm for DDN), because the kit's diode cards carry none in ngspice.

| Row | Limit | Figure | At |
|---|---|---|---|
| PS, pad positive to VSS | at most 6 V | 5.56 V (cards alone 5.21 V) | ss_rclow, 85 C |
| NS, pad negative to VSS | at most 2.5 V | 1.53 V (0.90 V) | every corner, 0 C |
| PD, pad positive to VDDH | at most 2.5 V | 1.49 V (0.94 V) | every corner, 0 C |
| ND, pad negative to VDDH | at most 6 V | 5.67 V (5.16 V) | ss_rclow, 85 C |
| Gate-oxide stress in PS and ND | at most 3.0 V | 2.49 V | ss, 85 C |
| Pad capacitance at 1.65 V | at most 0.5 pF | 4.41 pF, pending | tt |
| Pad leakage at 0 V and at VDDH | at most 10 nA | 3.0 nA | ff, 85 C |
| Pad leakage at 3.3 V on a 3.0 V VDDH | at most 10 nA | 3,648 nA, pending | ff, 85 C |
| Model PS peak against the transistors | within 10% | 4.1% | ss_rclow |

The capacitance and the leakage above the rail cannot be met with PS and ND at 6 V, and stay open with three recorded sizes each (design notes). Pad to pad through two cells reaches 7.08 V and is printed only. The cell is 79.77 x 127 um (10,131 um2).

A supply edge faster than 2 us to 3.6 V fires the clamp, and the hold then keeps it on: a hot plug from 0 to 3.6 V in 100 ns conducts for 2.5 to 4.8 us, 0.76 to 0.85 A at its peak, 1.4 to 2.5 uC, with 3.0 to 3.2 V across MU (`make datasheet`, which runs the hotplug bench). The model's ramp sweep gives 2.11 us as the shortest ramp at ff_rchigh, against the transistors' pass at 2 us. The model agrees with the transistors within 1.5 to 5.1% at 2 kV at every corner. `python -m gomrail.model sweep --kv 4` prints the model's and the transistors' 4 kV figures at each corner from the parameters that the last model bench wrote. The macro is 864.25 x 111.825 um, 96,645 um2, 6.4 times the kit clamp's 15,000 um2, of which the bias ladder takes 64,936 um2. The project's row macro_area holds it to the 32,000 um2 of two of the kit's 80 x 200 um pad cells, and stays open with three records: the 2 us ramp needs about 14 of the ladder's 16 pairs, and a trim from VMID to VSS that mends the ramp breaks the pad budget and the crossing.

## Getting started

Two commands do everything on a fresh machine of this kind. The first runs the main job, a 2 kV HBM discharge at tt, and the second runs the unit tests and the whole sign-off:

```
bash .ci/install && make hbm
bash .ci/install && make test
```

`.ci/install` installs what the project uses from Debian and PyPI (numpy and scipy for the model, matplotlib for the datasheet's plots, pytest, and klayout for the MIM check). The Python packages go into the project's own virtual environment, `.venv`, because Debian's python3 refuses pip installs into the system. Every make target runs that environment's python and puts `.venv/bin` first on PATH, so signoff's post scripts, which call `python3 -m gomrail...`, find it too. Outside make, the environment is activated first:

```
. .venv/bin/activate
python -m gomrail.model sweep --kv 4
```
 ngspice 45, Magic, the sky130A kit under `$PDK_ROOT` and `signoff` come with the machine, and the script stops with a message when one of them is missing. CI runs `.ci/run`, which prints the pending list, calls `make test` (the unit tests, then the layouts, the match and the merged extraction of the four drawn cells and the macro, the MIM check, and `signoff run` of every configuration in `signoff/`), and then `make datasheet`. The whole `.ci/run` on revision d8bc005, in a fresh clone with a copy of shared beside it, an empty HOME, CI=true and no pyenv python on PATH, took 30.4 minutes of wall time and 121 CPU minutes (7033 s user, 232 s system) on 8 cores, with every configuration ending in SIGNOFF PASS but gomrail_pad, which ends in SIGNOFF OPEN on its three rows that are out of reach, and its `make datasheet` wrote the committed datasheet. Most of the time is the configuration gomrail (about 24 minutes: 10 for its rows and 14 for its three planted faults, which rerun their rows at every corner), whose model bench runs one corner on one core, and then gomrail_pad (about 8 minutes). A 2-core machine was not tried. By CPU time it should need about an hour, inside the 120-minute limit.

Then `make model` fits the model at every corner (about 4 minutes of CPU time a corner), `python -m gomrail.model sweep --kv 4` prints the model's 4 kV peak against the transistors' at each corner, and `make datasheet` rewrites `doc/datasheet.md` and its plots from the last sign-off, running `make signoff` first when a configuration has no whole run. The sweep, ramp and leak commands take their worst over the five corners of the macro's limits and refuse to run when `build/model` lacks one of them, as it does while `make model` is part done, naming the missing corners. `--corners` names fewer corners to cover (`--corners tt` after `make model CORNER=tt`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, which judges every row of the specification over its corners and mismatch samples. Only a last line of SIGNOFF PASS is signed off. On revision b2dbe90 every configuration ends in SIGNOFF PASS: gomrail, gomrail_crossings, gomrail_macro, gomrail_bias, gomrail_clamp, gomrail_detect and gomrail_driver. The pad pair's configuration gomrail_pad, which also holds the macro as drawn, ends in SIGNOFF OPEN on its three pending rows (the pad's capacitance, its leakage above the rail and the macro's area). The pending list `signoff/pending`, which CI prints, holds six rows of the project's own. One is the kit's MIM rule capm.10, which neither DRC deck of signoff codes (a `tool:` row, for which `make capm` stands in). One is MU's p-well junction, which the kit's extraction has no device for, so it is simulated only as its 0.8 pF in the 5 us and 2 us ramp rows and its leakage is not simulated. The third is the ladder's ten-to-one rule on VMID, which MU's growth to 4000 um broke (7.8 to 1) while every row that judges the ladder is met, and whose unit test stays in as a listed miss. The sixth is the macro's area, 96,645 um2 against the 32,000 um2 of two of the kit's pad cells, which the ladder cannot reach while the 2 us ramp and the pad budget hold (design notes, "Area and integration"). The fourth and fifth are the pad's capacitance (4.41 pF against 0.5 pF) and its leakage with the pad 0.3 V above its rail (3.65 uA against 10 nA at 85 C), each out of reach with PS and ND at 6 V, with three recorded sizes in `signoff/records`. signoff's DRC runs no density or antenna rules on these cells, as its own note says.

## Layout

| Target | Does |
|---|---|
| `make layout` | runs each script in `layout/` through Magic, writing `build/layout/CELL.gds` for the four cells, the macro and the pad cell |
| `make lvs` | `signoff extract` on each drawn cell and the macro: the match against its schematic, and `build/extracted/CELL.spice`, then a line a cell with netgen's verdict, which fails when a cell did not match or its verdict cannot be read |
| `make pex` | merges the extracted fingers into devices of at most 10 fingers and each diode's stripes into one diode named as in the schematic, keeping every capacitor, into `build/pex/CELL.spice`, which the configurations simulate, and writes the pad diodes' estimated series resistance from layout/gomrail_pad.tcl into `build/pex/gomrail_pad.series.spice` |
| `make lef` | `build/lef/gomrail.lef` and `build/lef/gomrail_pad.lef`, which Magic writes from each GDS (layout/lef.tcl): the outline, the pins with their roles and every other shape as obstruction. signoff's lef check reads them in the macro's and the pad's configurations |
| `make capm` | no nwell, diff, tap, poly, li or met1 under any MIM |
| `make pictures` | `doc/CELL.png` for each drawn cell, the macro and the pad cell, with KLayout's Python module (`$PYTHON_EXE`) |
| `make datasheet` | the hotplug bench at every corner, the model's sweeps to 8 kV, over ramp time and over temperature, then `doc/datasheet.md` and its plots |

The bench targets build the merged extractions first. Every step rebuilds only what is older than its sources, as the table below gives them, so a second `make hbm` extracts nothing. The macro's GDS also depends on the four leaf GDS, and its extraction on the four leaf schematics, which its own schematic includes. A planted fault patches a schematic and a layout script in a copy of the project, so its `make pex` rebuilds that cell and the macro, and a copy without `build/` rebuilds everything.

| File | Made from |
|---|---|
| `build/layout/CELL.gds` | `layout/CELL.tcl` |
| `build/extracted/CELL.spice` | `build/layout/CELL.gds` and `cells/CELL.spice` |
| `build/pex/CELL.spice` | `build/extracted/CELL.spice` and `gomrail/extracted.py` |
| `build/lef/CELL.lef` (the macro and the pad cell) | `build/layout/CELL.gds` and `layout/lef.tcl` |

## Integration

The macro has two views. The SPICE view is cells/gomrail.spice, the subcircuit gomrail (VDDH VSS), which includes the four leaf netlists from its own folder, so a testbench includes it and the kit's device models at its corner. The layout view is build/layout/gomrail.gds from `make layout`, with the top cell gomrail. `make pex` also writes the whole macro as extracted, build/pex/gomrail.spice, and `make lef` writes its abstract, build/lef/gomrail.lef. The pad cell gomrail_pad (PAD VDDH VSS) has the SPICE view cells/gomrail_pad.spice, the layout view build/layout/gomrail_pad.gds and the abstract build/lef/gomrail_pad.lef, with its three pins on met4 buses along its sides; it is placed once a pad, apart from the macro, and the datasheet gives its pins and outline.

- Both pins are met5 stripes placed by layout/gomrail.tcl over the clamp, VSS along the bottom edge and VDDH above it, each 133 um long. The chip's buses must land along the stripes, not at an end, because the whole discharge leaves the clamp through them.
- The outline is 864.25 x 111.825 um (96,645 um2).
- Every rating assumes at most 0.5 Ohm of bus in series between the pad and VDDH, as the benches have.
- The ratings cover a 2 kV HBM from VDDH positive to VSS, into the unpowered rail and into the rail held at the supply through 10 nH and 10 Ohm or 1 kOhm, with the benches' 7.5 uH tester. With a 2 ns current rise the powered peak exceeds 6 V at ss_rclow (failing). After a discharge into the powered rail the clamp holds the rail down (to about 2 V with the 10 Ohm network) for up to 4.2 us, then lets go.
- Supply edges of 2 us or slower to 3.6 V leave the clamp off. A faster edge, such as a hot plug, fires it and the hold keeps it on for microseconds (datasheet).
- The hold's two pins are internal: NR1 joins the detector's resistor midpoint to the driver, and VMID reaches the driver as well as the clamp.
- A discharge from VSS positive to VDDH, which takes the clamp's body diodes, is not simulated, and neither is CDM. The model bench prints 4 kV figures, which are not rated.

The datasheet's Integration section gives the pin and outline coordinates, read from the layout script and the GDS when it is written.

## Benches

| Target | Bench | Figures |
|---|---|---|
| `make leak` | supply at VDD through 1 Ohm, 200 us from the operating point | leak.rail_ua |
| `make hbm` | 100 pF at KV * 1.07 kV, 7.5 uH, 1.5 kOhm and 0.5 Ohm into the unpowered rail, 10 ps steps | hbm.peak_rail_v, peak_current_a, drive_ratio, drv_1v_ns, ml_vgs_max_v, p1_vsg_max_v, gate_stress_v |
| `signoff sim signoff/gomrail.toml hbm --at powered=1` | as `make hbm`, with the pad held at the corner's supply through 10 nH and R_SUPPLY (10 Ohm, or `--at r_supply=1k`), 1 us with ngspice's own step of at most 1 ns | as `make hbm`, and supply_crest_a, supply_crest_pct and pad_crest_v at the crest of the discharge current, rail_min_v after the crest, drv_max_v, drv_min_v, vrc_max_v, vrc_min_v |
| `signoff sim signoff/gomrail.toml hbm --at powered=1 --at release=1` | as the powered run, for 6 us | as the powered run, and release_us, the last fall of the rail current below 10 uA; a rail still above 10 uA at the end gives the run's length, which fails the row |
| `make step` | 0 to 7 V in 10 ns through 50 Ohm into the unpowered rail, 30 us | step.on_time_us, peak_ma |
| `make wake` | operating point at VDD, ramp from 0 V in RAMP, 100 us at VDD, 0.1 us power-down | wake.peak_clamp_ma, mid_ratio, stress_v, down_stress_v, mu_vds_max_v, ml_vds_max_v |
| `make noise` | supply a 3.0 to 3.6 V square at 50 MHz with 1 ns edges through 1 Ohm, 10 us from the operating point | noise.drv_max_v, drv_end_v (over the last 50 cycles), rail_ua (average over the last 50 cycles), vrc_min_v |
| `make hotplug VDD=3.6` | unpowered rail plugged into VDD with a 100 ns edge through 1 Ohm, 10 us | hotplug.peak_ma, conduction_us and charge_nc (rail current above 1 mA, first rise to last fall), mu_vds_max_v over that time |
| `make devices` | nfet_01v8 and pfet_01v8 at W/L = 5/0.15 | threshold, off and saturation currents |
| `signoff sim signoff/gomrail.toml tlp` | ten 100 ns pulses from a 50 Ohm line, 0.1 to 2.6 A, through the 0.5 Ohm bus into the unpowered rail, 10 ns rise (`--at rise=1n` for 1 ns) | tlp.v_1p3a_v, ring_max_mv, overshoot_max_v, and each level's voltage, current, overshoot and ripple |
| `make model` | the model bench at every corner, or at CORNER when it is given: block runs at the corner, the fit, transistor HBM at 2 and 4 kV, and the parameters in `build/model/CORNER.json` | model.hbm_error_pct, model and transistor peaks, transistor_gate_stress_v and transistor_gate_stress_4kv_v, fit figures |
| `make pad PADPATH=1` | 2 kV HBM from an I/O pad through gomrail_pad, the bus and the macro, PADPATH 1 to 4 for PS, NS, PD and ND, the other rail floating, EST=0 for the kit's diode cards without the series resistance estimate, PADS=2 for pad to pad | pad.peak_v, peak_current_a, gate_stress_v |
| `make padcap VPAD=1.65` | AC at 1 MHz on gomrail_pad with its wiring, VDDH at the supply | padcap.cap_pf |
| `make padleak BIAS=0` | DC pad current, BIAS 0, 1 or 2 for the pad at 0 V, at VDDH, or at 3.3 V over a 3.0 V VDDH | padleak.leak_na |
| `make padmodel` | the pad model bench: DC sweeps of DUP and DDN to 1.5 A, the rail's stepped TLP, the PS and ND model, and the transistor PS run | padmodel.ps_error_pct, model and transistor peaks |

Each target runs `signoff sim` on one bench. The variables below pass through, for example `make hbm KV=2 CORNER=ss TEMP=85` or `make wake RAMP=10u`, and TEMP, VDD, KV and RAMP take a SPICE number or a list with commas (`VDD=3.0,3.6`).

| Variable | Accepted | Default |
|---|---|---|
| CORNER | tt, ss, ff, ff_rchigh or ss_rclow, a crossing (below), or a list of corners of one configuration | tt, and every corner for `make model` |
| TEMP | 0 to 85 C, the specification's range | the corner's |
| VDD | 3.0 to 3.6 V, the specification's range | the corner's |
| KV | above 0 and at most 4 kV | each row's own, else the deck's 2 kV |
| RAMP | above 0 s | each row's own, else the deck's 10 us |
| SAMPLES | a whole number | 0 |
| JOBS | signoff's `-j`, a whole number above 0, also for `make signoff`, `make test` and `make datasheet` | signoff's own |
| PADPATH, EST, PADS, BIAS | whole numbers, 1 to 4, 0 or 1, 1 or 2, 0 to 2 | each row's own |
| VPAD | 0 to 3.6 V | each row's own |

A crossing corner runs through the configuration that holds it: ff_hot_lowv, ss_hot_lowv and sf_hot through `signoff/gomrail_crossings.toml` (hbm and wake), and fs_cold, tt_cold_lowv, tt_cold_highv, tt_hot_lowv and tt_hot_highv through `signoff/extra/crossings_more.toml` (hbm, wake and leak). A bench that the configuration lacks, or a list whose corners sit in two configurations, is refused.

A bad value stops the target with the accepted range before any layout or extraction step runs. KV stops at 4 kV because the extracted HBM run at ff_rchigh ends in 'Timestep too small' on a body node of ML at 5 kV, while 4 kV finishes at 0 and 85 C. Logs and decks land in `build/signoff/CONFIG.sim.BENCH/` (gomrail, gomrail_crossings or crossings_more). signoff empties that folder on every call, so the target moves the last run aside first. A run that leaves a row without a value, or that fails with no table, is moved to `build/signoff/CONFIG.sim.BENCH.failed/` and the last good run is put back, while a run whose rows all have values stays, whether or not they meet the limits.

The HBM charge is raised by 7% because the tester's 7.5 uH holds a 2 kV discharge to 1.22 A, and the limit is set at a 1.3 A peak. The tester and the bus are set once, as `.param` lines of `benches/hbm.sp` (c_hbm, l_hbm, r_hbm, volts_per_kv, amps_per_kv, r_bus), and the model reads them from there. The project's own row `hbm_drive` fails a run whose peak current falls short. The on-time ends at the first downward crossing of 10% of the peak current after the current first passes it, so a clamp that drops out and fires again fails. The stress and gate-oxide measurements take every MOS device from the simulated netlist and fail when they cannot measure one of them. They measure nfet_01v8 and pfet_01v8 with their lvt and hvt variants, and leave out the passives that the cells use (res_high_po, cap_mim_m3_1, cap_mim_m3_2, the pd2nw and pw2nd diodes, and the ps2dn diode of a deep n-well). Any other kit device, or an instance of a subcircuit that the deck does not define, stops the measurement with its name and model, and the count line gives the passives left out.

The powered HBM's supply network stands for a board regulator behind package, bond wire and trace, and is the bench's estimate, not part of the macro. It leaves out on-chip decoupling, which would take part of the discharge from the clamp. gate_stress_v is the largest gate-source, gate-drain or gate-bulk voltage of any MOS over the discharge, and the run's post.log names the device, the pair and the nets.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a cell, the macro, and `ladder.py`, which types out the MIM ladder in gomrail_bias |
| benches/ | ngspice decks |
| gomrail/ | the model's equations and sweeps (`model/`, whose `__main__.py` adds the bench to its command line), its bench, fits, parameter files and block decks, the stress, on-time and TLP measurements, the raw-file and netlist readers, the make argument check, the match verdicts, the finger merge of extracted netlists, the MIM check, the pad diodes' resistance estimate (`padres.py`) and the datasheet writer |
| layout/ | one Magic script a drawn cell |
| signoff/ | the locked limits, one configuration each for the macro's rows, the crossings and each block, and the pending list |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | the datasheet and its plots (generated), design notes, the design review table, the failure log, and the layout pictures with `pictures.py`, which writes them |
