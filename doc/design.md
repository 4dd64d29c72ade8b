# Gomrail design notes

Gomrail clamps VDDH to VSS with two nfet_01v8 in series, MU (4000 um) over ML (3600 um). MU has its gate on the mid-rail VMID and its body in an isolated p-well on the inner node VX, and ML is driven from DRV. In standby VRC equals VDDH, P1 is off, the bleeder holds DRV at 0 V and VX is tied to VMID through 101 kOhm. A fast rail edge leaves VRC behind, the three-high P stack charges DRV, and both devices conduct. A 4.4 pF MIM from VDDH to DRV starts ML with the rail's first edge, before the stack conducts, and two limiters keep ML's gate and P1's source-gate voltage under 3.0 V during the discharge (see Gate-voltage limiter). On a powered rail a retriggered hold resets the detector once DRV has risen, so the clamp stays on for a time of its own (see Retriggered hold). The ladder carries V13, VMID and V23 with the rail on every edge, so no device sees more than its share.

Unless a section names another run, the figures in these notes are from the sign-off run in `.ci/run` on revision b2dbe90, with all four leaf cells drawn and simulated as their merged extractions (`make pex`). The sections on the limiter keep the figures of revision 40c4a52, before the hold. The extra crossings and the ladder sizing were not rerun, and their sections name the older revision that they come from. The device figures that the budgets rest on come last.

## HBM discharge

The table and notes of this section are from revision 0341421, before the gate-voltage limiter, and show what the limiter had to remove. The current figures are in the next section.

With ML's gate coupled to the rail, the clamp conducts through the first nanosecond, and the peak rail voltage falls at the 1.3 A current peak (about 18 ns), where MU sets it. The turn-on spike of the first cut (5.84 V at ss_rclow, 0 C) is gone.

| Corner | Temp (C) | Peak rail (V) | DRV = 1 V (ns) | ML Vgs max (V) | P1 Vsg max (V) |
|---|---|---|---|---|---|
| tt | 27 | 4.27 | 0.85 | 3.62 | 3.04 |
| tt | 0 | 4.19 | 0.89 | 3.53 | 3.05 |
| tt | 85 | 4.44 | 0.80 | 3.79 | 3.05 |
| ss | 0 | 4.28 | 0.80 | 3.63 | 3.15 |
| ss | 85 | 4.52 | 0.78 | 3.87 | 3.18 |
| ff | 0 | 3.80 | 1.33 | 3.15 | 2.80 |
| ff | 85 | 4.29 | 0.85 | 3.63 | 2.87 |
| ss_rclow | 0 | 4.28 | 0.78 | 3.62 | 3.21 |
| ss_rclow | 85 | 4.51 | 0.74 | 3.86 | 3.16 |
| ff_rchigh | 0 | 3.82 | 1.35 | 3.16 | 2.77 |
| ff_rchigh | 85 | 4.30 | 0.88 | 3.65 | 3.02 |

- The worst peak is 4.52 V (ss, 85 C), inside the 6 V row and the 5 V stretch row at every corner. On revision 9cd2836, with the bias as its schematic, it was 4.51 V, so drawing the ladder moved it by 10 mV.
- The whole macro, extracted as one top cell with its wiring, peaks at 4.27 to 4.30 V in its own configuration (below).
- DRV passes 1 V at 0.74 to 1.35 ns. The late figures are at ff and 0 C, where the rail itself peaks lowest.
- ML's gate and P1's gate-source take up to 3.87 and 3.21 V during the discharge. No row covers this, and the gate-voltage limiter of a later revision must hold DRV and P1's gate.
- The bench charges 100 pF to 1.07 times the named voltage, which gives a 1.303 A peak at 2 kV at every corner.
- At 4 kV the transistors reach 6.27 V (ss_rclow) to 8.97 V (ff_rchigh), from the 4 kV runs of the model bench. The specification sets no limit there, and the channels alone, with no snapback in the kit's models, carry 2.6 A only at that voltage.

### What a faster trigger costs

The DRV coupling MIM and the shorter detector RC make the trigger faster, and both push DRV up during a slow supply edge too. The MIM drives about 0.4 uA into DRV on a 5 us ramp to 3.6 V, which the 101 kOhm bleeder holds to 44 mV, and the shorter RC lags VRC less behind the rail, so P1 sees less gate drive on a ramp. Over a 0.1 us power-down the largest device voltage stays at 1.84 V or less after either ramp. The ramp stress is set by MU's drain-source voltage at the end of the ramp and is given below.

## Gate-voltage limiter

The stacked technique holds every oxide to 1.98 V at DC and through the ramp, but not during the discharge itself. Before this revision ML's gate reached 3.87 V and P1's source-gate 3.21 V at 2 kV, and a discharge into the powered rail peaked at 6.74 V. Our target is at most 3.0 V on every gate oxide of every MOS during the 2 kV HBM, unpowered and powered, with the rail's unpowered peak at most 4.6 V (the pad budget) and the powered peak at most 6 V, every corner at 0 and 85 C.

The circuit has four parts:

- **DRV limiter.** One pfet_01v8 of 80 um (four 20 um fingers, L = 0.15 um) from DRV to VSS, with its gate on V13 and its n-well on DRV. It conducts once DRV passes V13 by a threshold, so the limit follows the rail through the ladder, 1.7 to 2.6 V at the 2 kV crest. At DC and through the ramp DRV sits below V13 and the device is off. A stack of diode-connected pfets did not hold (failure log): a stack that starts conducting late at ss and 0 C is too soft at the crest current.
- **P1 limiter.** Two diode-connected pfet_01v8 of 20 um in series from VDDH to VRC, in the detector, each in its own n-well on its source. They charge the detector capacitor only while P1's source-gate voltage is above about 2 V, and the ramp's 0.3 V lag leaves them far below threshold.
- **Faster trigger.** The VDDH to DRV coupling grows from 0.6 to 4.4 pF (the 17 x 17 um MIM and a stacked pair of 30 x 30 um cap_mim_m3_1 and cap_mim_m3_2). On the powered rail VRC starts at the supply, so P1 sees only the excursion above it, and the coupling alone starts ML in the turn-on spike. The bleeder's two 50.5 kOhm segments are put in parallel (25 kOhm, later 12.6 kOhm with four), so the coupling current on a 5 us ramp lifts DRV by about 80 mV instead of 0.3 V.
- **Strength won back.** MU grows from 3000 to 4000 um (a fourth row of 200 fingers). ML's lower gate voltage raises VX, which costs MU gate drive, and MU sets the voltage at the crest. ML kept 3000 um then, because a wider ML pulled VX and VMID down during the ramp. With the bleeder cut to 12.6 kOhm it later grew to 3600 um (failure log).

### Choosing the level

The first four lines were simulated on the extracted cells of revision 8fa8e43 with the devices added to the run decks of `signoff sim signoff/gomrail.toml hbm --corner ss,ss_rclow --at temp=0,85` by hand, at the worst corners of each figure. The last line is this revision's sign-off run (`signoff run signoff/gomrail.toml`).

| DRV limiter | P1 limiter | DRV coupling | MU (um) | Peak, ss, 85 C (V) | Gate stress (V) | Powered peak, ss_rclow, 0 C (V) | On-time, ss_rclow (us) | TLP at 1.3 A, worst (V) |
|---|---|---|---|---|---|---|---|---|
| none | none | 0.6 pF | 3000 | 4.52 | 3.86 | 6.74 | 1.39 | 4.19 |
| three pfet diodes, 200 um | three pfet diodes, 20 um | 0.6 pF | 3000 | 4.53 | 3.53 | | | |
| V13 pfet, 80 um | two pfet diodes, 20 um | 4.3 pF | 3000 | 4.62 | 2.75 | 5.43 | | |
| V13 pfet, 30 um | two pfet diodes, 20 um | 4.4 pF | 3000 | 4.56 | 3.35 | 5.43 | | |
| V13 pfet, 80 um | two pfet diodes, 20 um | 4.4 pF | 4000 | 4.37 | 2.57 | 5.59 (600 ns run) | 1.30 | 4.61 (ff) |

A weaker DRV limiter gives back peak voltage only by letting the oxide past the target, so the strength comes from MU.

### Figures

From the sign-off run in `.ci/run` on revision 40c4a52 (`signoff run signoff/gomrail.toml`, hbm bench with powered = 0 and 1).

| Corner | Temp (C) | Peak rail (V) | Gate stress (V) | DRV = 1 V (ns) | ML Vgs max (V) | P1 Vsg max (V) | Powered peak (V) | Powered gate stress (V) | Supply's share at the crest (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3.99 | 2.17 | 0.50 | 2.17 | 2.11 | 5.03 | 2.36 | 13.1 |
| tt | 27 | 4.07 | 2.25 | 0.50 | 2.25 | 2.06 | | | |
| tt | 85 | 4.25 | 2.38 | 0.51 | 2.38 | 1.96 | 4.95 | 2.29 | 11.9 |
| ss | 0 | 4.15 | 2.37 | 0.49 | 2.37 | 2.28 | 4.76 | 2.19 | 13.3 |
| ss | 85 | 4.37 | 2.57 | 0.50 | 2.57 | 2.15 | 4.69 | 2.15 | 12.0 |
| ff | 0 | 3.56 | 1.89 | 0.76 | 1.74 | 1.89 | 5.41 | 2.58 | 13.0 |
| ff | 85 | 4.14 | 2.15 | 0.59 | 2.15 | 1.80 | 5.19 | 2.42 | 11.9 |
| ss_rclow | 0 | 4.16 | 2.37 | 0.48 | 2.37 | 2.22 | 5.59 | 2.66 | 13.7 |
| ss_rclow | 85 | 4.39 | 2.55 | 0.49 | 2.55 | 2.05 | 5.36 | 2.50 | 12.4 |
| ff_rchigh | 0 | 3.55 | 1.92 | 0.58 | 1.74 | 1.92 | 5.27 | 2.40 | 12.6 |
| ff_rchigh | 85 | 4.10 | 2.18 | 0.53 | 2.18 | 1.87 | 5.15 | 2.37 | 11.5 |

- Unpowered, the largest oxide voltage is ML's gate at the crest, 2.57 V (ss, 85 C), and the peak rail is 4.39 V (ss_rclow, 85 C), 0.21 V inside the pad budget. At ff and ff_rchigh, 0 C, P1's gate-drain voltage sets the figure (1.89 and 1.92 V at about 4 ns).
- DRV passes 1 V at 0.48 to 0.76 ns, against 0.74 to 1.35 ns before, so the limiter does not slow the first nanosecond.
- Powered, the largest oxide voltage is MU's gate-drain voltage (VDDH - VMID).
- On the powered rail DRV falls below 1 V while the tester still delivers a few hundred mA, so the clamp slews off early and the 10 Ohm supply network takes the rest as the rail climbs. A network that cannot sink the tail lets the rail climb on, which the retriggered hold answers (next section). At tt 0 C, ff and ss_rclow 0 C the peak is this late rise, at 275 to 310 ns (5.59 V at ss_rclow, 0 C). The powered run lasted 600 ns then, where 2% of the peak current is left, and lasts 1 us now (below). In the other runs the peak is the turn-on spike near 1 ns.
- The supply network carries 11.5 to 13.7% of the 1.3 A crest, so the clamp, not the supply, holds the rail.
- The on-time after the 7 V step is 1.30 us at ss_rclow (1.39 us before), inside the 1 us row, because the P1 limiter charges the detector capacitor during the step.
- At 4 kV the model bench's transistor runs give 3.24 to 3.55 V of oxide stress (ff_rchigh worst, ML's gate), against 5.7 V (tt) to 7.7 V (ff_rchigh) before the limiter, with the rail at 6.06 to 7.44 V. A run of the hbm bench at 4 kV on the limiter's branch (`signoff sim signoff/gomrail.toml hbm --corner ss,ss_rclow,ff_rchigh,tt --at temp=0,85 --at kv=4`, 200 ns powered window) gave 3.06 to 3.55 V unpowered and 2.47 to 3.02 V powered. No row covers 4 kV.
- The TLP clamp voltage at 1.3 A rose from 4.19 to 4.61 V (ff), inside the 4.75 V row. The limit on ML's gate is lowest at ff, where the pfet threshold is lowest (2.15 V at the HBM crest at 85 C).
- MU now leaks more than ML at DC, so VX sits above VMID and ML's drain-source voltage at the operating point sets the stress rows (1.948 V at ss_rclow, 1.956 V at three sigma), 32 mV inside 1.98 V.

### With the hold

The unpowered 2 kV discharge on revision b2dbe90, with ML at 3600 um, the 12.6 kOhm bleeder and the hold (hbm bench of the sign-off run):

| Corner | Temp (C) | Peak rail (V) | Gate stress (V) | DRV = 1 V (ns) | ML Vgs max (V) | P1 Vsg max (V) |
|---|---|---|---|---|---|---|
| tt | 0 | 3.89 | 2.12 | 0.60 | 2.10 | 2.12 |
| tt | 27 | 3.96 | 2.18 | 0.60 | 2.18 | 2.07 |
| tt | 85 | 4.12 | 2.31 | 0.62 | 2.31 | 1.95 |
| ss | 0 | 4.06 | 2.30 | 0.52 | 2.30 | 2.28 |
| ss | 85 | 4.24 | 2.49 | 0.53 | 2.49 | 2.13 |
| ff | 0 | 3.45 | 1.92 | 1.09 | 1.65 | 1.92 |
| ff | 85 | 3.94 | 2.06 | 0.83 | 2.06 | 1.80 |
| ff_rchigh | 0 | 3.44 | 1.93 | 0.87 | 1.65 | 1.93 |
| ff_rchigh | 85 | 3.92 | 2.07 | 0.67 | 2.07 | 1.85 |
| ss_rclow | 0 | 4.07 | 2.31 | 0.54 | 2.31 | 2.24 |
| ss_rclow | 85 | 4.26 | 2.49 | 0.57 | 2.49 | 2.05 |

The peak falls by 0.13 V against 40c4a52 (4.26 V at ss_rclow, 85 C), because the wider ML lowers VX at the crest, and ML's gate still sets the largest gate voltage (2.49 V at ss, 85 C).

## Retriggered hold

On a powered rail the detector's capacitor is already charged when a discharge arrives, so P1 sees only the rail's excursion above VRC and the clamp runs in its slew mode from the start. The rail must then climb with VRC at about |Vtp| / RC to keep P1 on. A supply network that sinks some of the discharge (10 Ohm) ends that climb, but one that sinks almost nothing (1 kOhm) let the rail reach 7.61 V at ss_rclow, 0 C within 1 us, with 3.62 V across MU's gate (section below, revision 6081f43).

The hold resets the detector once the clamp has fired, so P1 sees the whole rail whatever VRC held before, and the clamp stays on for a time of its own.

- **Pull-down.** Two nfet_01v8 of 8/0.25 um in series pull the detector's resistor midpoint NR1 to VSS. VRC then drains through the lower 40 kOhm segment, and the upper segment limits the current, so P1's limiter keeps its source-gate voltage near 2 V. The upper gate sits on VMID, and its source NH is tied to VMID through 101 kOhm, because nothing else sets NH at DC or through the ramp.
- **Hold gate.** HG follows DRV through a 3.8 pF stacked MIM pair and decays through 808 kOhm (3.1 us). A p+/n-well diode from VSS catches HG when DRV falls (to -1.9 V in the 0.1 us power-down). The coupling is AC, so a DRV that the clamp itself holds up lets go after the decay, and the clamp cannot latch on a rail held at the supply.
- **Release.** Once HG falls below the pull-down's threshold, VRC recharges through the detector's RC, P1 turns off and the bleeder takes DRV down.

The plan fed HG one way, through a diode into a capacitor of its own, so that HG would hold DRV's peak. On a powered rail DRV rises only as far as ML needs to carry the discharge, 1.31 V at ff and 0 C, and the feed diode drops 0.6 to 0.75 V, so that gate never reached threshold and the 1 kOhm peak stayed at 7.37 V (failure log). HG therefore follows DRV directly, and the diode from VSS keeps it within one junction drop of VSS when DRV falls.

### Choosing the hold

Each line was simulated with scratch decks made from signoff's run decks of revision 97f211e, with the extracted cells of that revision, ML at 3600 um and the 12.6 kOhm bleeder, and the hold added to the extracted driver as its schematic devices. They cannot be rerun from the repository. The peaks are 2 kV into the rail held through 1 kOhm and 10 nH over 1 us, the worst over the corners at 0 and 85 C.

| Hold gate | Pull-down on | Bleeder on HG | Detector R | Peak, 1 kOhm (V) | Power-down, hold device (V) | On-time, ss_rclow (us) | 2 us ramp, ff_rchigh |
|---|---|---|---|---|---|---|---|
| diode feed, 7.6 pF to 0.55 pF | VRC | 1.8 MOhm | 101 kOhm | 7.38 (ff, 0 C) | | | |
| direct, 3.8 pF | VRC through 50 kOhm | 404 kOhm | 101 kOhm | 5.62 | 2.076 | 1.34 | |
| direct, 3.8 pF | VRC, 150 kOhm from VDDH | 404 kOhm | 101 kOhm | 5.61 | 1.878 | 0.94 | |
| direct, 3.8 pF | NR1 | 404 kOhm | 101 kOhm | 5.61 | 1.857 | 1.31 | 5.8 mA, 2.235 V |
| direct, 3.8 pF | NR1 | 404 kOhm | 67 kOhm | 5.61 | | 0.93 | 0.048 mA, 1.923 V |
| direct, 3.8 pF | NR1 | 606 kOhm | 81 kOhm | 5.61 | 1.858 | 1.16 | 0.070 mA, 1.948 V |
| **direct, 3.8 pF** | **NR1** | **808 kOhm** | **81 kOhm** | **5.61** | **1.873** | **1.24** | **0.070 mA, 1.939 V** |

- A divider on the pull-down's drain relieves its upper device in the power-down but puts its resistance across the detector's, which shortens the on-time. The midpoint NR1 stands only half the detector diode's drop above the falling rail and adds nothing across the detector.
- The longer bleeder on HG lengthens the hold, which carries the 7 V step as the detector's RC is cut for the 2 us ramp.
- The last line is the sign-off run on revision b2dbe90, with the driver and detector drawn and extracted.

## Powered rail, supply noise and hot plug

### Powered HBM

The powered rows run 1 us at 0 and 85 C with the supply network's resistance at 10 Ohm and at 1 kOhm (`at = {powered = [1], r_supply = [10, "1k"]}`), and the release row runs 6 us with 10 Ohm (`release = 1`). The unpowered run keeps its 10 ps steps over 200 ns. The powered run lets ngspice pick its own step up to 1 ns, which follows the turn-on by truncation error alone. We checked this once, before the hold, against a 10 ps run over the same 1 us at ss_rclow, 0 C (`--at t_max=10p`, revision 6081f43): 5.5939 against 5.5938 V and 2.6602 against 2.6597 V with 10 Ohm, 7.6145 against 7.6144 V and 3.6195 against 3.6193 V with 1 kOhm. The 10 ps runs took 118 s of CPU time each and the own-step runs about 4 s.

| Corner | Temp (C) | Peak, 10 Ohm (V) | Peak, 1 kOhm (V) | Gate stress, 10 Ohm (V) | Gate stress, 1 kOhm (V) | Rail while held, lowest, 10 Ohm / 1 kOhm (V) | Largest DRV, 1 kOhm (V) | Lowest VRC, 1 kOhm (V) | Release, 10 Ohm (us) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 5.06 | 5.18 | 2.53 | 2.57 | 1.99 / 1.66 | 1.70 | 0.34 | 3.15 |
| tt | 85 | 5.00 | 5.12 | 2.51 | 2.56 | 2.03 / 1.58 | 1.74 | 0.64 | 3.05 |
| ss | 0 | 4.80 | 4.92 | 2.39 | 2.44 | 1.96 / 1.52 | 1.82 | 0.26 | 4.05 |
| ss | 85 | 4.74 | 4.86 | 2.38 | 2.42 | 1.98 / 1.48 | 1.97 | 0.51 | 4.18 |
| ff | 0 | 5.27 | 5.36 | 2.63 | 2.66 | 2.01 / 1.93 | 1.38 | 0.53 | 1.27 |
| ff | 85 | 5.23 | 5.34 | 2.62 | 2.66 | 2.07 / 1.70 | 1.66 | 0.81 | 1.91 |
| ff_rchigh | 0 | 5.20 | 5.29 | 2.58 | 2.60 | 1.94 / 1.85 | 1.36 | 0.58 | 2.40 |
| ff_rchigh | 85 | 5.15 | 5.24 | 2.57 | 2.61 | 1.99 / 1.58 | 1.63 | 0.73 | 3.45 |
| ss_rclow | 0 | 5.48 | 5.61 | 2.75 | 2.80 | 2.21 / 1.94 | 2.03 | 0.38 | 2.53 |
| ss_rclow | 85 | 5.43 | 5.57 | 2.73 | 2.78 | 2.26 / 1.80 | 2.01 | 0.66 | 2.58 |

- Every peak is the turn-on spike near 1 ns, which the hold does not reach. Before the hold the 1 kOhm rail climbed for the whole window, to 7.61 V at ss_rclow, 0 C (revision 6081f43).
- The largest gate voltage is the gate-bulk voltage of the hold's upper device in the spike, 2.80 V at ss_rclow, 0 C, which is VMID itself. MU's gate-drain voltage, VDDH - VMID, is about the same.
- While the hold acts, the clamp pulls the rail down to 1.5 to 2.3 V against either network. This is the price of a clamp that stays on whatever the supply can sink.
- The release is the last fall of the rail current into the macro (the tester's current and the supply network's) below 10 uA. It comes 1.27 to 4.18 us after the discharge, latest at ss, because the hold's gate decays through 808 kOhm and the detector then recharges. A rail still above 10 uA at the end of the 6 us run is given the run's length, which fails the row, and the planted fault hold_bleeder_open (HG's bleeder left open) does so at every corner.

### Supply noise

The noise bench drives the supply as a 3.0 to 3.6 V square at 50 MHz with 1 ns edges through 1 Ohm for 10 us, from the operating point at 3.0 V. HG follows DRV and decays over 3.1 us, so 10 us lets HG settle. VMID keeps drifting down for far longer, and the bench reads no device voltage. The rail current is averaged over the last 50 whole cycles, so the ladder's charging current cancels.

| Corner | Largest DRV (V) | Largest DRV over the last 50 cycles (V) | Average rail current (uA) |
|---|---|---|---|
| tt | 0.359 | 0.187 | 0.105 |
| ss | 0.374 | 0.193 | 0.0793 |
| ff | 0.339 | 0.179 | 2.13 |
| ff_rchigh | 0.367 | 0.191 | 3.76 |
| ss_rclow | 0.346 | 0.182 | 0.245 |

Over the last 50 cycles DRV peaks at about half its largest value, and HG, which follows it, stays far below the pull-down's threshold. Before the hold, at ff_rchigh, a run with steps of at most 0.2 ns in place of 1 ns gave the same DRV, so the average current is drawn by the circuit and not made by the solver (revision 6081f43). The rows hold DRV to 0.5 V and the average to 10 uA.

### Hot plug

The hot plug bench plugs the unpowered rail into VDD (3.6 V) with a 100 ns edge through 1 Ohm and runs 10 us. The clamp conducts while the rail current exceeds 1 mA, from its first rise to its last fall, and the charge is the integral of the rail current over that time. The figures are in the datasheet, from the runs that `make datasheet` makes (`signoff sim signoff/gomrail.toml hotplug --at vdd=3.6`): 2.5 to 4.8 us, 0.76 to 0.85 A at the peak, 1.4 to 2.5 uC, and 3.0 to 3.2 V across MU while it conducts. Before the hold the same plug conducted for 0.5 to 0.9 us (revision 6081f43). The hold cannot tell a hot plug from a discharge, so the datasheet gives 2 us as the fastest supported supply edge. No row judges these figures, because the specification sets no limit on a supply edge faster than the 10 us ramp, and `signoff run` runs no bench that no row names.

## Supply ramp window

The detector's RC is 81 kOhm times 2.9 pF, 0.23 us nominal. The project's own rows run the wake bench at a 5 us ramp, twice the specification's rate, and at a 2 us ramp to 3.6 V, with MU's p-well junction left out (as extraction leaves it) and put back as 0.8 pF at the bench (pwell). The standby column is the leak bench, which runs at tt and ff only.

| Corner | Stress, 10 us (V) | Stress, 5 us (V) | Stress, 2 us to 3.6 V (V) | Peak clamp current, 10 / 5 / 2 us (uA) | Power-down (V) | Mid-rail ratio | On-time (us) | Standby (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.698 | 1.698 | 1.857 | 6.8 / 13.8 / 37.3 | 1.673 | 0.496 | 2.07 | 3.9 |
| ss | 1.548 | 1.548 | 1.858 | 6.9 / 13.8 / 41.0 | 1.540 | 0.496 | 2.24 |  |
| ff | 1.852 | 1.852 | 1.890 | 7.0 / 13.9 / 35.0 | 1.846 | 0.506 | 2.33 | 281 |
| ff_rchigh | 1.851 | 1.864 | 1.939 | 8.5 / 17.0 / 70.1 | 1.873 | 0.504 | 4.20 |  |
| ss_rclow | 1.850 | 1.850 | 1.854 | 6.8 / 13.7 / 34.0 | 1.817 | 0.496 | 1.24 |  |

- Every 5 us and 2 us figure is the worse of pwell = 0 and 0.8 pF.
- ML's drain-source voltage at the operating point sets the DC, 10 us and 5 us figures except at ff_rchigh, where MU's drain-source voltage at the end of the 5 us ramp sets it (1.864 V). MU's drain-source voltage at the end of the 2 us ramp sets that figure at ff_rchigh (1.939 V) and ff (1.890 V).
- Over the power-down the largest figure is the gate-drain voltage of the hold's lower device (1.873 V at ff_rchigh), whose gate the reset diode catches below VSS while NH follows VMID down. The upper device holds 1.82 V at most there.
- The model's ramp sweep gives 2.11 us as the shortest tolerated ramp at ff_rchigh, a little longer than the transistors' 2 us, and 0.75 to 1.19 us at the other corners (datasheet).
- Three sigma over ten mismatch samples gives 1.862 V (ff), and the crossings 1.859 V at most (sf). Every 1.90 V row is met, with at least 36 mV to spare.

## Standby current

The standby current is 3.9 nA at tt, 27 C, 3.3 V and 0.281 uA at ff, 85 C, 3.6 V. ML's fourth row adds about 10% at ff, and the hold's off stack adds nothing measurable. The hot figure is well inside the 2 uA stretch row. The model's fit of the standby current against temperature gives the curve in the datasheet.

## Device voltages at DC and during wake-up

The stress measurement reads every MOS of the simulated netlist and reports the largest of its gate-source, gate-drain, gate-bulk and drain-source voltages. It stops on any kit device that it neither measures nor knows as a passive. The DC, ramp and power-down figures are in the table above.

- With ML at 3600 um against MU's 4000 um the two leak alike, so VX and VMID sit within 25 mV of mid-rail at DC (1.850 to 1.852 V at 3.6 V), against 1.948 V with ML at 3000 um.
- In the P stack, N1 and N2 are tied through 101 kOhm to V23 and V13, so each pfet holds about VDDH/3 whatever the leakage ratios. The hold's inner node NH is tied to VMID in the same way.

### Crossings

The locked configuration gomrail_crossings runs HBM and wake where the five corners do not reach, and holds its own 1.90 V row. Every row is met: 1.859 V of device stress and 8.4 uA of ramp current at sf, a mid-rail ratio of 0.498 to 0.504, and a 4.24 V HBM peak at ss, 3.0 V, 85 C.

The other crossings were last run outside CI with wake and leak on revision 40c4a52, before the hold and the wider ML (`signoff sim signoff/extra/crossings_more.toml wake leak --samples 0`), and were not rerun: 1.511 to 1.951 V of stress, 6.2 to 7.5 uA of ramp current, mid-rail 0.502 to 0.511 and 0.41 to 94 nA of standby.

## Mid-rail and the ladder

The ladder holds VMID at 0.503 to 0.521 of VDDH 100 us after the ramp at every corner, and at 0.522 at three sigma of ten mismatch samples (0.491 to 0.494 before MU grew to 4000 um, whose larger gate loads VMID). The diode string (4/4 um pfets) carries 0.1 nA at tt and sets only the DC point. The 101 kOhm from VX pulls VMID only by the leakage difference of MU and ML.

The ladder is sized by its rows. The ten-to-one rule on the taps' gate loads (Cox = 8.3 fF/um2 from the kit's nfet_01v8 card) set the 16 pairs of each kind, 96 units of 30 x 30 um and 9.7 pF in series from VDDH to VSS. VMID drives MU's 600 um2 (5.0 pF) and has 38.8 pF, so it holds only 7.8 times its gate, and the unit test of the rule is kept as a listed miss (signoff/pending).

On revision 56f2032 we ran the rows that judge the ladder on ladders of 16, 4 and 3 pairs of 30 x 30 um units, and on 4 pairs of 30 x 14.8 um units (the capacitance of two pairs, the most that three rows hold in a 65 um tall cell). The bias was simulated as its schematic and the other cells as their extractions, on a copy of the sign-off configuration whose bias cell has no layout. Each figure is the worst at the row's worst corner.

| Row (corner) | Limit | 16 pairs | 4 pairs | 3 pairs | 4 half pairs |
|---|---|---|---|---|---|
| mid_rail (ff) | 0.45 to 0.55 | 0.509 | 0.514 | 0.514 | 0.515 |
| stress, stress_margin (ff) | 1.90 V | 1.852 | 1.852 | 1.852 | 1.853 |
| wake_down_stress (ff_rchigh) | 1.98 V | 1.882 | 1.887 | 1.886 | 1.885 |
| ramp5_stress_margin (ff, pwell 0.8 pF) | 1.90 V | 1.857 | 1.905 | 1.917 | 1.933 |
| ramp2_stress (ff_rchigh) | 1.98 V | 1.965 | 2.212 | 2.292 | 2.414 |
| ramp2_clamp_current (ff_rchigh) | 1 mA | 0.069 | 0.052 | 0.049 | 0.046 |
| crossing_stress_margin (sf_hot) | 1.90 V | 1.859 | 1.859 | 1.859 | 1.859 |
| hbm_peak_pad_budget (ss_rclow, 85 C) | 4.6 V | 4.229 | 4.312 | 4.343 | 4.400 |
| hbm_gate_stress (ss_rclow, 85 C) | 3.0 V | 2.464 | 2.523 | 2.545 | 2.583 |
| DRV at 1 V (ss_rclow, 0 C, ns) | | 0.542 | 0.411 | 0.386 | 0.364 |
| powered_hbm_peak (ss_rclow, 0 C, 1 kOhm) | 6 V | 5.608 | 5.558 | 5.548 | 5.535 |
| powered_gate_stress (ss_rclow, 0 C, 1 kOhm) | 3.0 V | 2.812 | 2.830 | 2.839 | 2.854 |
| powered_release (ss, 85 C) | 5 us | 4.21 | 3.19 | 2.64 | not run |

The 2 us ramp sets the size. VMID overshoots while the rail rises, because MU's 4000 um couple it to VDDH, and the hold's inner node follows VMID through its resistor, so the hold's lower nfet takes the overshoot from drain to gate. VMID peaked at 1.913 V with 16 pairs, 2.164 V with 4 and 2.374 V with the half pairs. The stress grows about as the inverse of the ladder (about 1.88 V plus 1.3 V divided by the pairs), so about 14 pairs are the fewest that stay under 1.98 V and the ladder stays at 16. The 5 us ramp's 1.90 V margin is lost below about 5 pairs. That table ran no ss_rclow, where 3 pairs give 1.953 V on the 5 us ramp and 1.969 V on the 2 us ramp (run below). Every other row holds with 3 pairs. On a small ladder DRV reaches 1 V sooner, but the HBM peak still climbs by 0.1 to 0.2 V. The mismatch rows were not run on the smaller ladders. P2 was not changed, because V23 does not limit.

### Trim from VMID to VSS

We tried to cancel the overshoot with a trim capacitor from VMID to VSS, so that a ladder small enough for the top band of the macro's 160 x 200 um floorplan (160 x 69.5 um) would hold the 2 us ramp. The trim is made of met3-met4 units with VSS on met3 and VMID on met4, drawn with no met5 over them. The runs used the same set-up as the table above on revision dcb3ce5, with each bias netlist typed out by cells/ladder.py. Each figure is the worst of the two p-well cases.

The first sweep ran ramp2_stress alone at ff_rchigh (2 us to 3.6 V), in V.

| Trim (pF) | 3 pairs | 4 pairs | 3 half pairs |
|---|---|---|---|
| 0 | 2.292 | 2.212 | |
| 1.11 | 2.089 | | |
| 1.81 to 1.83 | 1.976 | 1.956 | 2.029 |
| 2.07 | 1.952 | | 1.977 |
| 2.19 | | 1.977 | 1.954 |
| 2.31 | 1.984 | | 1.968 |
| 2.55 to 2.67 | 2.030 | | 2.010 |
| 3.64 | 2.141 | | |

About 2 pF brings the 2 us ramp at ff_rchigh to 1.95 V, and a larger ladder does not lower that floor. Past the balance point MU's drain-source voltage sets the figure instead of the hold, because VMID is then held below mid-rail. The effective coupling is therefore about 2 pF, not the 1.0 to 1.2 pF that the fit of the first study gave.

The wake rows at three corners then showed that the trim cannot stay fixed. The stress column is the 10 us ramp with its DC point, and mid_rail is the ratio 100 us after that ramp.

| Ladder and trim | Corner | mid_rail | stress | wake_down_stress | 5 us ramp | 2 us ramp |
|---|---|---|---|---|---|---|
| 3 pairs, none | ff | 0.514 | 1.852 | 1.868 | 1.917 | 1.923 |
| 3 pairs, none | ff_rchigh | 0.513 | 1.851 | 1.886 | 1.887 | 2.292 |
| 3 pairs, none | ss_rclow | 0.508 | 1.851 | 1.848 | 1.953 | 1.969 |
| 3 pairs, 1.11 pF | ff | 0.512 | 1.902 | 1.867 | 1.921 | 1.963 |
| 3 pairs, 1.11 pF | ff_rchigh | 0.509 | 1.939 | 1.894 | 1.972 | 2.089 |
| 3 pairs, 1.11 pF | ss_rclow | 0.475 | 1.891 | 1.891 | 1.892 | 1.895 |
| 3 pairs, 2.07 pF | ff | 0.510 | 1.991 | 1.868 | 2.011 | 2.052 |
| 3 pairs, 2.07 pF | ff_rchigh | 0.504 | 2.034 | 1.902 | 2.068 | 1.952 |
| 3 pairs, 2.07 pF | ss_rclow | 0.449 | 1.984 | 1.983 | 1.984 | 1.985 |
| 3 half pairs, 2.19 pF | ff | 0.512 | 2.053 | 1.883 | 2.078 | 2.117 |
| 3 half pairs, 2.19 pF | ff_rchigh | 0.509 | 2.118 | 1.932 | 2.154 | 1.954 |
| 3 half pairs, 2.19 pF | ss_rclow | 0.433 | 2.045 | 2.042 | 2.047 | 2.051 |

The coupling that the trim cancels seems to belong to the 2 us ramp at ff_rchigh, where the clamp conducts most during the ramp (0.05 mA against 0.02 mA at ff). On the 10 us and 5 us ramps, and on the 2 us ramp at ff, the trim only divides VMID down, since the string needs far longer than the ramp to restore it, and MU takes the difference. The trim that meets the 2 us ramp (2.07 pF) raises the 10 us stress to 2.034 V and the 5 us stress to 2.068 V at ff_rchigh, and takes mid_rail to 0.449 at ss_rclow. Half of it (1.11 pF) already costs the 1.90 V margin at ff_rchigh (1.939 V) and leaves the 2 us ramp at 2.089 V. Only ss_rclow gains, where 1.11 pF takes the 5 us ramp from 1.953 to 1.892 V. The trim also lifts the HBM peak, because it holds VMID, and with it MU's gate, down through the discharge. The other rows of the first table, at their worst corners:

| Row (corner) | Limit | 3 pairs, none | 3 pairs, 2.07 pF | 3 half pairs, 2.19 pF |
|---|---|---|---|---|
| hbm_peak_pad_budget (ss_rclow, 85 C) | 4.6 V | 4.343 | 4.668 | 4.898 |
| hbm_peak_pad_budget (ss, 85 C) | 4.6 V | 4.305 | 4.670 | 4.918 |
| hbm_gate_stress (ss_rclow and ss, 85 C) | 3.0 V | 2.545 | 2.805 | 3.005 |
| DRV at 1 V (ss_rclow, 0 C, ns) | | 0.386 | 0.375 | |
| powered_hbm_peak (ss_rclow, 0 C, 1 kOhm) | 6 V | 5.548 | 5.580 | not run |
| powered_gate_stress (ss_rclow, 0 C, 1 kOhm) | 3.0 V | 2.839 | 2.954 | not run |
| powered_release (ss, 85 C) | 5 us | 2.64 | 3.04 | not run |
| crossing_stress_margin (sf_hot) | 1.90 V | 1.859 | 2.040 | not run |

The mismatch rows were not run on a trimmed ladder.

No fixed trim holds the rows at every corner, so the ladder keeps 16 pairs and no trim (TRIM_UNITS is 0 in cells/ladder.py). A small ladder needs VMID held by something that follows the rail's DC level, or less coupling from the clamp to VMID, not a larger capacitor.

### Layout of the ladder

The layout script draws the ladder from the number of pairs in a row, the unit height, and the trim's units and height, which `python3 cells/ladder.py --check` compares with the constants of cells/ladder.py. Its ports leave the top edge for today's macro (586.1 x 110.5 um). With the port edge set to bottom, the taps leave the bottom edge on met3 (x 10.0 to 15.6), VSS leaves on met4 along the bottom edge and VDDH is the met5 band along the top edge.

Three pairs of 30 x 30 um units need three rows of 35.2 um, 110.5 um in all, so they cannot fit the 69.5 um band. Without a trim, 4 pairs of 30 x 14.8 um units fill 158.3 x 64.9 um. Drawn with 3 pairs of 30 x 14.8 um units, two 30 x 18 um trim units in a column on the right and the ports on the bottom edge, the cell is 155.8 x 64.9 um. That cell was DRC and LVS clean against its own netlist and passed the capm check. Its taps are not above the driver's pins (x 57 to 61), so the macro's channel would carry them about 45 um. It misses the rows above, so it is not the drawn cell.

cap_mim_m3_2 has the same area and perimeter cards as cap_mim_m3_1 in the kit's models, so each stacked pair (met3, met4 and met5 on three successive taps) keeps the tap ratios exactly and halves the ladder's footprint.

## Detector and on-time

After the 7 V step the rail current stays above 10% of its peak (about 100 mA) for 1.24 us at ss_rclow and up to 4.20 us at ff_rchigh (table above). The detector's RC was cut from 0.29 to 0.23 us for the 2 us ramp, which alone would have left about 1.0 us at ss_rclow. The hold carries the step: once DRV has risen, it pulls NR1 down, and P1 holds DRV up until HG has decayed. The detector's own configuration, with only the detector extracted, gives 1.22 us.

## TLP and the loop's stability

The tlp bench drives ten 100 ns pulses from a 50 Ohm line, 0.1 to 2.6 A into a short, through the 0.5 Ohm bus into the unpowered rail, 4 us apart in one transient, with a 10 ns rise and again with 1 ns. It reads the pad voltage and current over 70 to 90% of each pulse. The loop from the rail through the detector, the driver and ML back to the rail must settle within each pulse, and the ripple over that window is held to 20 mV by a row of the project's own at every corner and both rises.

| Corner | Pad at 1.3 A (V) | Largest ripple, 10 ns / 1 ns rise (mV) |
|---|---|---|
| tt | 4.149 | 1.30 / 2.15 |
| ss | 4.249 | 17.78 / 13.42 |
| ff | 4.109 | 0.03 / 0.05 |
| ff_rchigh | 4.082 | 0.44 / 0.50 |
| ss_rclow | 4.296 | 0.35 / 0.74 |

- The largest ripple is 17.8 mV at ss with a 10 ns rise, inside the 20 mV row, against at most 6 mV before the hold. At ss the hold engages at the lower levels and lets go within a pulse, which leaves a slow settling in the window. The other corners stay under 2.2 mV.
- The pad voltage at 1.3 A is held at 4.75 V or less by a row of the project's own, so that the overshoot of a 1 ns edge stays under the specification's 6 V. ML's fourth row brought it down from 4.61 V (ff) to 4.30 V (ss_rclow).
- Below about 0.2 A the hold keeps the clamp on harder once it has fired, so a higher level can leave the rail lower. The model is fitted only to the levels above the last such fall (9 of 10 at tt and ss_rclow).

## Model

`gomrail/model/` solves the HBM tester, whose values it reads from the hbm bench's `.param` lines, with scipy into three states of the clamp: the rail charge on C_rail, the clamp current I(V, G) and ML's gate G.

- I(V, G) is the clamp cell's DC table with MU's gate at V/2, scaled onto the quasi-static TLP points.
- dG/dt = k dV/dt + I_drv(V, G) / C_g, with I_drv from the driver cell's DC table. k, C_g and C_rail are fitted to one 1 ns, 1.3 A pulse on the macro, so the trigger's delay and the turn-on spike come from the same solve as the crest.
- The standby current is I = A (T/300 K)^n exp(-Ea/kT), fitted to the macro's operating point at 0, 27, 55 and 85 C at the corner's own supply.
- A supply ramp gives VRC a lag of RC dV/dt (RC from the detector cell), the driver's DC transfer at that lag gives DRV, plus the rail's coupling into DRV, and the clamp's DC table gives the current. The device voltage is not modelled. It comes from a line in ramp slope through the 10 us and 5 us transistor ramps of the macro at the same corner.

The model bench (`model` in signoff/gomrail.toml, a command that lists the four cells) runs every block simulation at the corner being judged, through signoff's header and netlists, writes the parameters to `build/model/CORNER.json`, and runs a transistor HBM at 2 and 4 kV. `python3 -m gomrail.model sweep`, `ramp` and `leak` then run the long sweeps from those files. `gomrail/fits.py` holds the fits, `gomrail/tlp.py` the TLP measurement, `gomrail/parameters.py` the parameter files and `gomrail/model_bench.py` the bench.

| Corner | Model, 2 kV (V) | Transistors, 2 kV (V) | Error (%) | TLP levels fitted |
|---|---|---|---|---|
| tt | 4.132 | 3.963 | 4.27 | 9 |
| ss | 4.239 | 4.056 | 4.50 | 10 |
| ff | 4.026 | 3.936 | 2.28 | 10 |
| ff_rchigh | 3.977 | 3.917 | 1.52 | 10 |
| ss_rclow | 4.282 | 4.072 | 5.14 | 9 |

- At every corner the peak falls at the current crest. The locked row holds the 2 kV error within 10% at every corner (5.14% at ss_rclow), and the project's row model_hbm_peak holds the model's own 2 kV peak at 4.6 V or less (4.28 V at ss_rclow), which the half-ML fault fails (4.76 to 4.98 V).
- At 4 kV the model agrees within 2.5 to 4.5%, the transistors reach 5.85 to 6.52 V and the largest gate voltage is 3.13 to 3.26 V. No row covers 4 kV.
- The model leaves out the hold. On a ramp the hold's gate follows DRV, which stays far below the pull-down's threshold before ML draws 1 mA, and at the 2 kV crest the hold has not yet acted, so neither figure moves.
- A level above the judged 2 kV whose model rail leaves the clamp table prints model_held_KVkv = 0 and no model figures for that level.
- On revision 0341421, before the limiter, the model gave 9.74 V at 8 kV at ss and 13.78 V at tt, and at ff and ff_rchigh the rail passes the top of the clamp table (15 V) from 5.5 kV on, because the channels alone carry only about 3.6 A there even at 20 V, and the sweep says so rather than extrapolating.
- The model leaves out snapback and self-heating, which the kit does not model, the tap charge that the stepped TLP leaves, and every device voltage but MU's and ML's drain-source under a ramp. The review table gives the run that bounds each.

## I/O-pad diode pair

gomrail_pad holds the up diode DUP (sky130_fd_pr__diode_pd2nw_05v5, PAD to VDDH) and the down diode DDN (sky130_fd_pr__diode_pw2nd_05v5, VSS to PAD). Each pad of the rail holds one, and the rail's own gomrail carries the current of PS and ND.

| Port | Net | Pin |
|---|---|---|
| PAD | DUP's p+ stripes and DDN's n+ stripes | met4, the left bus, 125 um long |
| VDDH | DUP's n+ bars and n-well, the latch-up bar | met4, the upper right bus, 64.75 um long |
| VSS | DDN's p+ bars and ring, DUP's p+ guard ring | met4, the lower right bus, 58.25 um long |

The cell is 79.77 x 127 um (10,131 um2), as wide as an 80 um pad, so it fits beside one inside the 80 x 200 um outline of the kit's GPIO pad cell.

- Both diodes are the kit's generators tiled with shared rings (`doverlap 1`), so every stripe has a tap bar of the other terminal 0.34 um away on each side. DDN has 52 n+ stripes of 0.45 x 58 um in the substrate, with its p+ bars and ring on VSS. DUP has 27 p+ stripes of 0.85 x 58 um in an n-well whose n+ bars and ring are on VDDH, and a p+ guard ring on VSS outside the well.
- An n-well bar with an n+ tap on VDDH lies between the two diodes, 2 um from DDN's ring and 1.3 um from DUP's guard ring. It collects the electrons that DDN injects during NS before they reach DUP's well.
- Every stripe and bar is contacted along its whole length (licon, li, mcon and met1). The generators leave the bars on li, so the script paints their mcon and met1. DUP's stripes are 0.85 um wide to hold two licon columns, because its p+ contacts are 585 Ohm each.
- Straps of met2, met3 and met4, 4 um wide with 0.6 um gaps, cross the stripes and alternate between PAD and the other net. A strap takes its own net's stripes or bars on via1 and joins met4 on via3 along its lower 1.6 um, and joins met3 on via2 along the rest. PAD's straps run to the left bus and the others to the right buses, each bus 5 um of met2, met3 and met4.
- Both diodes have 58 um stripes, so six straps of each net meet each bus, 24 um of each metal, and 1.3 A leaves at 18 mA per um of metal. The first cut had DUP as 39 stripes of 40 um, whose four straps a net ran at 27 mA per um, above the 20 mA per um that sized the clamp's straps.
- The script paints over a flat copy of the generated cells, because the tiled generators give their cells a boundary layer far off the device that would set the outline.

### On-resistance

In ngspice the kit's cards divide rs_int by the area in um2, with rs_int in picoohms, so the cards have no series resistance to speak of. An operating point at tt and 27 C with 1.3 A into 100 um2 and 220 um of perimeter gives 1.060 V on pd2nw and 0.975 V on pw2nd, with the default rs_int and with rs_int=0 alike, and rs_int=600 gives 8.86 V. The default's picoohm resistor also quantizes the current through the diode to steps of 2^-14 A at a 0.3 V forward bias, which is why every kit diode of the project is written with rs_int=0.

The on-resistance is estimated from the drawn stripes by `python -m gomrail.padres`, which reads the `set` lines of layout/gomrail_pad.tcl. Its sheet and contact resistances are those of the extraction section of the kit's Magic technology file. `make pex` writes the two totals as the pad bench's r_dup and r_ddn (build/pex/gomrail_pad.series.spice), so a change to the stripes reaches the bench.

| Term (mOhm) | DDN | DUP | Arithmetic |
|---|---|---|---|
| Well or substrate | 248.0 | 103.1 | Rsh x 0.34 um / (2 N L), two edges of every stripe, 4400 and 950 Ohm/sq |
| Stripe diffusion | 2.8 | 16.0 | Rsh x (w - columns x 0.17 um) / 2 / (2 N L), 120 and 197 Ohm/sq |
| Stripe licon | 20.9 | 63.7 | 185 or 585 Ohm / (N x columns x L / 0.34 um) |
| Bar licon | 64.9 | 38.9 | 585 or 185 Ohm / ((N + 1) x L / 0.34 um) |
| li | 1.8 | 2.6 | 12.8 Ohm/sq over half a contact pitch, every contact in parallel |
| mcon | 2.1 | 3.0 | 9.3 Ohm a cut, stripes and bars |
| met1 | 2.1 | 3.2 | 0.125 Ohm/sq x 9.2 um / 12 between via bands, fed from both ends |
| via1 | 7.1 | 10.2 | 4.5 Ohm a cut, the cuts that fit each via band |
| Straps | 43.5 | 33.2 | met2, met3 and met4 in parallel (0.020 Ohm/sq) over a third of the strap's length, both nets, with via2 and via3 at 3.41 Ohm a cut |
| Buses | 1.6 | 1.6 | across half of each 5 um bus |
| Total | 394.9 | 275.6 | |

N is the stripe count, L the stripe length and w the stripe width. The substrate's sheet resistance is 4.6 times the n-well's, so DDN carries 52 stripes against DUP's 27 and still has the larger resistance.

- The estimate takes the current from each stripe's edge to the next bar over the 0.34 um spacing. The path runs under the isolation trench, so it is longer than the spacing, and the spreading below the stripes, the rings' top and bottom sides and the crowding at the strap ends are left out. These make the estimate low.
- At 1.3 A each junction carries about 1 mA per um2, far into high injection, where the injected carriers lower the well's and the substrate's resistance well below their sheet figure. That makes the estimate high. Neither effect is in the kit's cards, and the two are not weighed against each other here.

### Sizing

ND, not NS, sizes DDN. PS is estimated as the rail's 4.26 V (the worst unpowered 2 kV peak, ss_rclow at 85 C, hbm bench of the sign-off run on b2dbe90), plus DUP's junction drop at 1.3 A from the card with rs_int=0, plus 1.3 A times the estimated resistance. The drop is the larger of 0 and 85 C, which is the one at 0 C. ND is the same with DDN. The table keeps the drawn stripe lengths and scales both stripe counts. It is an estimate, not a simulation of the pad, and it leaves out the wiring outside the cell.

Generated by `python -m gomrail.padres --table`:

| DDN stripes | DDN (Ohm) | ND (V) | DDN (fF) | DUP stripes | DUP (Ohm) | PS (V) | DUP (fF) | Pad (pF) |
|---|---|---|---|---|---|---|---|---|
| 52 | 0.395 | 5.68 | 1307 | 27 | 0.276 | 5.64 | 861 | 2.17 |
| 39 | 0.503 | 5.83 | 980 | 20 | 0.354 | 5.75 | 638 | 1.62 |
| 26 | 0.727 | 6.13 | 654 | 14 | 0.489 | 5.94 | 446 | 1.10 |
| 13 | 1.412 | 7.05 | 327 | 7 | 0.941 | 6.55 | 223 | 0.55 |
| 10 | 1.821 | 7.59 | 251 | 5 | 1.300 | 7.03 | 159 | 0.41 |

We chose 52 DDN stripes and 27 DUP stripes, which hold ND at 5.68 V and PS at 5.64 V by estimate, about 0.3 V under the 6 V limit. The junctions then hold 2.17 pF at 1.65 V by the cards' figures at tt.

### The four paths

The pad bench (`benches/pad.sp`) holds the extracted macro, one extracted gomrail_pad, the 0.5 Ohm rail bus between the pad cell's VDDH and the macro, 0.04 Ohm of met3 strap and via2 for each of the pad's three connections with 15 fF on the pad, and r_dup and r_ddn in series with the pad cell's VDDH and VSS pins. Each diode reaches only its own pin, so those two resistors are exactly its series resistance. The tester is the hbm bench's, its return on the named terminal, and the fourth terminal floats. With est=0 the cards run as they are.

Figures from `signoff sim signoff/gomrail_pad.toml pad padcap padleak padmodel` on revision 05956e5, worst over 0 and 85 C at each corner:

| Path | Limit (V) | tt | ss | ff | ff_rchigh | ss_rclow | Cards alone, ss_rclow, 85 C |
|---|---|---|---|---|---|---|---|
| PS | 6 | 5.42 | 5.55 | 5.24 | 5.22 | 5.56 | 5.21 |
| NS | 2.5 | 1.53 | 1.53 | 1.53 | 1.53 | 1.53 | 0.90 |
| PD | 2.5 | 1.49 | 1.49 | 1.49 | 1.49 | 1.49 | 0.94 |
| ND | 6 | 5.53 | 5.66 | 5.35 | 5.33 | 5.67 | 5.16 |

- PS and ND peak at the current's crest, where the rail stands at about 4.3 V behind its bus. NS and PD are one diode and do not depend on the process corner.
- The largest gate voltage of any MOS in PS and ND is 2.49 V (ss, 85 C), the same as the rail's own HBM, because the macro sees the same discharge.
- Pad to pad (two gomrail_pad cells, pad A positive, both rails floating) reaches 7.08 V at ss_rclow and 0 C, since it stacks DUP, the rail clamp and the other pad's DDN. It is printed (pad_to_pad_peak, a stretch row).

ngspice 45 writes a junction's sidewall charge above fcs x php with the bottom junction's coefficient F1 (dioload.c), so the charge steps where the two junctions' potentials differ. On the pw2nd card (php 0.2 V against pb 0.729 V) the step is a third of cjsw times a volt at 0.1 V forward, and every discharge that forward-biased DDN stopped there with 'Timestep too small', with fcs raised to 0.9 too. The pad bench therefore sets DDN's cjsw to 0 (`altermod`) in its HBM runs, which removes 0.22 pF at 0 V against a 1.5 kOhm source. The capacitance bench keeps the card whole. On pd2nw the step is about a twentieth as large, and DUP's runs finish. The altermod names the instance xddn, which `make pex` keeps, because it merges the 91 extracted stripes into one diode each and names it as the schematic does.

### Capacitance and leakage

| Pad voltage | Capacitance, tt, 27 C (pF) | Leakage, ff, 85 C (nA) |
|---|---|---|
| 0 V | 5.01 | 2.9 (VDDH at 3.6 V) |
| 1.65 V | 4.41 | |
| 3.3 V | 4.62 | |
| VDDH (3.6 V) | | 3.0 |
| 3.3 V over a 3.0 V VDDH | | 3648 |

- Of the 4.41 pF, the junctions hold about 2.2 pF and the extracted wiring 2.2 pF (1.40 pF from PAD to VSS, 0.83 pF from PAD to VDDH). Most of the wiring is the facing li and met1 of stripes and bars 0.34 um apart, which grows with the same junction edge that sets the resistance. Doubling the strap gaps to 1.2 um on an earlier cut removed only 5% of it.
- The 0.5 pF row cannot be met with PS and ND at 6 V. The junctions alone come near it only at a quarter of the stripes, which on the schematic gave 0.565 pF, PS 6.45 V and ND 7.02 V at ss_rclow and 85 C. The row stays open with these records, and the datasheet gives 4.41 pF.
- At VDDH + 0.3 V DUP is forward-biased by 0.3 V. At 85 C its saturation current is about 0.9 pA per um of perimeter and the bias multiplies it by about 1,250, so 10 nA needs under about 9 um of perimeter. 27 stripes gave 3,648 nA, 7 stripes 946 nA and one stripe 136 nA. That row stays open with these records. A pad held 0.3 V above its rail is a fault condition of the board, and the datasheet gives the current.

### Model

The pad model bench (`padmodel`, gomrail/pad_model.py) sweeps each diode of the extracted pad cell in DC to 1.5 A at the corner, takes the rail's voltage against current from the stepped TLP of the extracted macro, and drives the HBM tester into their sum with the bench's series resistance and wiring, quasi-statically. Its PS peak reads 3.3 to 4.1% above the transistors' at every corner (5.79 against 5.56 V at ss_rclow), and its ND peak is 5.83 V at ss_rclow. It leaves out the turn-on spike and the rail's tap charge, as the rail's own model does.

### Planted fault

tests/faults/pad_ddn_quarter.patch leaves DDN with 13 of its 52 stripes in the schematic and the layout script alike. The estimate rises to 1.41 Ohm and NS reached 2.79 V at ss_rclow and 85 C in a patched copy, against 2.5 V, so the row pad_ns_peak fails.

What was run: `python -m gomrail.padres` and `--table`, `make pex`, `signoff run signoff/gomrail_pad.toml --only drc,lvs` (DRC and LVS pass), and the `signoff sim` above. The variant records ran on the schematic in a scratch copy.

![gomrail_pad](gomrail_pad.png)

## Area and integration

The macro stays at 864.25 x 111.825 um (96,645 um2), against 32,000 um2 for the footprint of two of the kit's 80 x 200 um GPIO pad cells. The project's row macro_area in signoff/gomrail_pad.toml, whose configuration holds the macro as drawn, holds that target and stays open with three records in signoff/records, because the ladder, two thirds of the macro, cannot shrink while the 2 us ramp and the pad budget hold (section "Mid-rail and the ladder").

- A trial of the 160 x 200 um floorplan put the clamp (mirrored) and the detector in a bottom band, the driver across a middle band and the bias in a top band of 160 x 69.5 um. The driver was redrawn at 160 x 62.5 um with VDDH and VSS spines on met5 along its side edges, and the detector at 50.25 x 54.75 um with its two MIM units stacked. Both were DRC and LVS clean in their own configurations, and their rows held on the new extractions (HBM peak 4.041 V on the driver, on-time 1.218 us on the detector, ss_rclow). The macro's script placed and wired the bands, and Magic's DRC of the bottom and middle bands was clean. The trial was not kept, because no ladder that fits the top band holds its rows.
- A small ladder needs VMID held at mid-rail through a fast ramp by something other than its capacitance: a stage that follows the rail's DC level, or less coupling from the clamp onto VMID. That is a circuit change and is left open.
- `make lef` writes build/lef/gomrail.lef and build/lef/gomrail_pad.lef with Magic (layout/lef.tcl), from the GDS: the outline, VDDH and VSS as inout power and ground pins (PAD as a signal pin on the pad cell), and every other shape as obstruction. signoff's lef check reads both in the macro's and the pad's configurations.

## Layout and extraction

Each drawn cell is one Magic script in `layout/` that places the kit's generators and paints its own wiring, and the macro's script places the four leaf GDS files as they passed their own checks. `make layout` writes the GDS, `make lvs` runs the match through `signoff extract`, and `make pex` merges the extracted fingers into devices of at most 10 fingers, keeping every capacitor, and merges the parallel stripes of each kit diode into one diode named as the schematic names it, with `rs_int=0`.

| Cell | Size (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|
| gomrail (macro) | 864.25 x 111.825 | 96,645 | 15,390 |
| gomrail_bias | 586.33 x 110.75 | 64,936 | 9,263 |
| gomrail_clamp | 104.25 x 62.15 | 6,479 | 3,797 |
| gomrail_driver | 37.25 x 271.25 | 10,104 | 1,926 |
| gomrail_detect | 70.05 x 66.75 | 4,676 | 274 |
| gomrail_pad | 79.77 x 127 | 10,131 | 2,634 |

The areas and wiring are signoff's figures from the drawn configurations, and the sizes are the GDS bounding boxes. They are from the sign-off run on revision b2dbe90, except the pad cell's, which are from `signoff run signoff/gomrail_pad.toml --only drc,lvs` and the sum of the capacitors that `make pex` wrote on revision 05956e5. Every cell and the macro are DRC clean and match their schematics. The macro is 6.4 times the kit clamp's 15,000 um2, and the ladder is two thirds of it. The limiter's devices, the wider MU and the larger coupling MIMs grew the clamp and the driver inside the first outline, ML's fourth row made the clamp 6.2 um taller, and the hold lengthened the driver by 99 um, which widened the macro by 95 um. Each drawn configuration also meets its own row on its extraction: 4.07 V HBM peak on the whole macro, 4.05 V on the clamp, 4.04 V on the driver and 1.22 us on-time on the detector (all at ss_rclow), and 0.493 mid-rail on the bias (ss_rclow). signoff's DRC runs no density or antenna rules on these cells, as its own note says.

- MU sits in an isolated p-well on VX over a deep n-well, which an n-well ring with n-taps ties to VDDH. ML has its own p-tap ring on VSS, and an outer p+ ring on VSS surrounds the clamp.
- The clamp's VDDH, VSS and VX straps are sized for 2.6 A (4 kV) at 20 mA per um of metal width, at least 136 um at every cut. MU's fourth row of 200 fingers sits in the same isolated p-well, and ML's four rows of 180 fingers in the substrate below VX's band.
- The three pfets of the driver sit in separate n-wells tied to their own sources, and every MIM lies over bare field, which `make capm` checks because neither DRC deck that signoff runs codes capm.10.
- The kit's nfet card has one body resistance network an instance, so one instance of 600 fingers overstated MU at the HBM peak by 0.22 V (failure log). The schematic and the merged extraction keep 10 fingers a device, and the merged clamp agrees with the finger-by-finger one within 3 mV at tt.
- The bias is three rows of 16 stacked MIM pairs, one row for each kind, beside a column that holds the diode string, each pfet in its own n-well on its source, inside a VSS p-tap ring. The bands between the rows carry met3 and met4 of one tap and met5 of the next, so the rows join inside the array. V13, V23 and VMID leave the cell's top edge on met3.
- In the macro the bias is mirrored on the left, a 6.9 um channel runs down its right edge with V13, V23, DRV and VMID, and the clamp and the detector sit side by side with the driver turned across both. The VDDH and VSS pins are met5 stripes over the clamp's own bands, 133 um of label and 141 um of stripe, so the chip's buses land along them and no macro bus adds to the clamped voltage. DRV runs about 85 um of met3 from the driver's coupling MIM to the clamp, about 2.5 Ohm by sheet resistance, which the capacitance-only extraction leaves out.
- MIM may not lie over the clamp's finger arrays (capm.10), so the ladder sits over bare field beside them. Stacking halves its footprint.
- The hold sits past the driver's coupling pair. Its own stacked pair repeats the coupling pair with HG on met4, and the two pairs share their DRV plates. Beyond it one array of 20 res_high_po segments holds the two new bleeder segments, the NH tie and the 16-segment HG discharge string. The two pull-down nfets sit beside it, each in its own p-tap ring on VSS, with the reset diode's n-well above them, ringed by n-taps on HG and p-taps on VSS and 5 um from the nearest nfet diffusion.
- The hold's VMID leaves the driver on met4 at the macro's top edge and runs along that edge to the channel. NR1 leaves the detector on met3 at its far end, runs along the bottom past the detector and rises onto the driver's met4 pin, so neither route passes over a MIM.

![gomrail](gomrail.png)
![gomrail_clamp](gomrail_clamp.png)
![gomrail_driver](gomrail_driver.png)
![gomrail_detect](gomrail_detect.png)
![gomrail_bias](gomrail_bias.png)

## Device figures

We characterize sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at W = 5 µm and L = 0.15 µm (one finger, source tied to body), taking the threshold voltage as the gate voltage where |Id| = 100 nA·W/L at |Vds| = 0.1 V (pfet as a magnitude). The off current is read at Vgs = 0 and |Vds| = 1.8 V, and the saturation current at |Vgs| = |Vds| = 1.8 V, both per µm of width.

| Corner | Temp (°C) | nfet Vth (V) | pfet Vth (V) | nfet Ioff (pA/µm) | pfet Ioff (pA/µm) | nfet Idsat (µA/µm) | pfet Idsat (µA/µm) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.676 | 0.846 | 0.531 | 9.91 | 529 | 187 |
| tt | 27 | 0.657 | 0.780 | 1.51 | 84.9 | 506 | 190 |
| tt | 85 | 0.617 | 0.638 | 27.5 | 2470 | 466 | 198 |
| ss | 0 | 0.704 | 0.893 | 0.415 | 0.708 | 472 | 160 |
| ss | 27 | 0.684 | 0.831 | 0.773 | 3.63 | 456 | 163 |
| ss | 85 | 0.643 | 0.697 | 11.9 | 228 | 425 | 171 |
| ff | 0 | 0.638 | 0.793 | 1.19 | 299 | 682 | 219 |
| ff | 27 | 0.628 | 0.722 | 4.75 | 1530 | 616 | 222 |
| ff | 85 | 0.598 | 0.572 | 78.0 | 22400 | 513 | 226 |

The figures were measured by running `for corner in tt ss ff; do signoff sim signoff/gomrail.toml devices --corner $corner --at temp=0,27,85 -j 2; done`, one corner at a time because signoff refuses corners with different supplies for a bench that has no supply.
