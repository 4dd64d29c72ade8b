# Gomrail design notes

Gomrail clamps VDDH to VSS with two nfet_01v8 in series, MU (4000 um) over ML (3000 um). MU has its gate on the mid-rail VMID and its body in an isolated p-well on the inner node VX, and ML is driven from DRV. In standby VRC equals VDDH, P1 is off, the bleeder holds DRV at 0 V and VX is tied to VMID through 101 kOhm. A fast rail edge leaves VRC behind, the three-high P stack charges DRV, and both devices conduct. A 4.4 pF MIM from VDDH to DRV starts ML with the rail's first edge, before the stack conducts, and two limiters keep ML's gate and P1's source-gate voltage under 3.0 V during the discharge (see Gate-voltage limiter). The ladder carries V13, VMID and V23 with the rail on every edge, so no device sees more than its share.

Unless a section names another run, the figures in these notes are from the sign-off run in `.ci/run` on revision 40c4a52, with all four leaf cells drawn and simulated as their merged extractions (`make pex`). The ramp sweep, the extra crossings and the ladder sizing were not rerun after the gate-voltage limiter, and their sections name the older revision that they come from. The device figures that the budgets rest on come last.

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
- **Faster trigger.** The VDDH to DRV coupling grows from 0.6 to 4.4 pF (the 17 x 17 um MIM and a stacked pair of 30 x 30 um cap_mim_m3_1 and cap_mim_m3_2). On the powered rail VRC starts at the supply, so P1 sees only the excursion above it, and the coupling alone starts ML in the turn-on spike. The bleeder's two 101 kOhm segments are put in parallel (25 kOhm), so the coupling current on a 5 us ramp lifts DRV by about 80 mV instead of 0.3 V.
- **Strength won back.** MU grows from 3000 to 4000 um (a fourth row of 200 fingers). ML's lower gate voltage raises VX, which costs MU gate drive, and MU sets the voltage at the crest. ML keeps 3000 um, because a wider ML leaks more than MU and pulls VX and VMID down during the ramp.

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
| **direct, 3.8 pF** | **NR1** | **808 kOhm** | **81 kOhm** | | | **1.24** | **0.070 mA, 1.938 V** |

- A divider on the pull-down's drain relieves its upper device in the power-down but puts its resistance across the detector's, which shortens the on-time. The midpoint NR1 stands only half the detector diode's drop above the falling rail and adds nothing across the detector.
- The longer bleeder on HG lengthens the hold, which carries the 7 V step as the detector's RC is cut for the 2 us ramp.
- The final figures are from the sign-off run, below.

## Powered rail, supply noise and hot plug

These benches were run with `signoff sim` on the extracted cells of revision 6081f43, one bench at a time at the five corners, and not in a whole sign-off run.

### Powered HBM

The powered rows run 1 us at 0 and 85 C with the supply network's resistance at 10 Ohm and at 1 kOhm (`at = {powered = [1], r_supply = [10, "1k"]}`). The 1 kOhm network sinks almost nothing, so the clamp alone must end the rail's climb. The unpowered run keeps its 10 ps steps over 200 ns. The powered run lets ngspice pick its own step up to 1 ns, which resolves the crest by truncation error alone. We checked this once against a 10 ps run over the same 1 us at ss_rclow, 0 C (`--at t_max=10p`).

| Supply network | Peak rail, 10 ps (V) | Peak rail, own step (V) | Gate stress, 10 ps (V) | Gate stress, own step (V) |
|---|---|---|---|---|
| 10 Ohm | 5.5939 | 5.5938 | 2.6602 | 2.6597 |
| 1 kOhm | 7.6145 | 7.6144 | 3.6195 | 3.6193 |

The 10 ps runs took 118 s of CPU time each and the own-step runs about 4 s, including the gate-stress measurement.

| Corner | Temp (C) | Peak, 10 Ohm (V) | Peak, 1 kOhm (V) | Gate stress, 10 Ohm (V) | Gate stress, 1 kOhm (V) | Rail after the crest, 1 kOhm, lowest (V) | Release, 10 Ohm (us) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 5.03 | 6.40 | 2.36 | 3.04 | 4.82 | 0.35 |
| tt | 85 | 4.95 | 5.65 | 2.29 | 2.71 | 4.50 | 0.41 |
| ss | 0 | 4.76 | 5.77 | 2.19 | 2.74 | 4.42 | 0.37 |
| ss | 85 | 4.69 | 5.09 | 2.15 | 2.43 | 4.08 | 0.44 |
| ff | 0 | 5.41 | 7.13 | 2.58 | 3.40 | 5.19 | 0.33 |
| ff | 85 | 5.19 | 6.34 | 2.42 | 3.06 | 4.88 | 0.39 |
| ff_rchigh | 0 | 5.27 | 6.02 | 2.40 | 2.88 | 4.86 | 0.39 |
| ff_rchigh | 85 | 5.15 | 5.37 | 2.37 | 2.58 | 4.45 | 0.49 |
| ss_rclow | 0 | 5.59 | 7.61 | 2.66 | 3.62 | 5.37 | 0.31 |
| ss_rclow | 85 | 5.36 | 6.70 | 2.50 | 3.23 | 5.06 | 0.36 |

- With 1 kOhm the rail climbs for the whole window, so six of the ten peaks exceed 6 V and five gate stresses exceed 3.0 V (MU's gate-source voltage, VDDH - VMID, at 833 ns at ss_rclow, 0 C). Both rows fail there.
- With 10 Ohm the rail never falls below the supply after the crest (3.6159 V at ss_rclow, 0 C), because the clamp lets go within 0.31 to 0.49 us.
- The release is the last fall of the rail current into the macro (the tester's current and the supply network's) below 10 uA, in a 6 us run (`release = 1`). A rail still above 10 uA at the end leaves the figure unprinted, and a rail that never falls below it fails the measure, so either voids the run.
- DRV stays between -0.47 and 1.99 V and VRC between the supply and 6.87 V over the ten points of both networks.

### Supply noise

The noise bench drives the supply as a 3.0 to 3.6 V square at 50 MHz with 1 ns edges through 1 Ohm for 10 us, from the operating point at 3.0 V. A peak-holding gate with a 2 us time constant settles in five of them. The rail current is averaged over the last 50 whole cycles, so the ladder's charging current cancels.

| Corner | Largest DRV (V) | Largest DRV over the last 50 cycles (V) | Average rail current (uA) |
|---|---|---|---|
| tt | 0.386 | 0.197 | 0.065 |
| ss | 0.401 | 0.204 | 0.617 |
| ff | 0.367 | 0.189 | 2.53 |
| ff_rchigh | 0.393 | 0.202 | 4.16 |
| ss_rclow | 0.374 | 0.192 | 0.510 |

Over the last 50 cycles DRV peaks at about half its largest value. At ff_rchigh a run with steps of at most 0.2 ns in place of 1 ns (`--at t_max=0.2n`) gave the same DRV and 3.99 uA, so the average current is drawn by the circuit and not made by the solver. The rows hold DRV to 0.5 V and the average to 10 uA.

### Hot plug

The hot plug bench plugs the unpowered rail into 3.6 V with a 100 ns edge through 1 Ohm and runs 10 us. The clamp conducts while the rail current exceeds 1 mA, from its first rise to its last fall. Charging the macro takes about 0.6 mA during the edge, so the rail current stands for the clamp current. The charge is the integral of the rail current over that time.

| Corner | Peak (mA) | Conduction (us) | Charge (nC) | MU drain-source, largest while conducting (V) |
|---|---|---|---|---|
| tt | 795 | 0.71 | 306 | 2.58 |
| ss | 743 | 0.79 | 354 | 2.64 |
| ff | 799 | 0.58 | 196 | 2.49 |
| ff_rchigh | 808 | 0.89 | 299 | 2.49 |
| ss_rclow | 738 | 0.51 | 218 | 2.65 |

No row judges these figures, because the specification sets no limit on a supply edge faster than the 10 us ramp, and `signoff run` runs no bench that no row names. `make hotplug CORNER=C` runs the bench one corner at a time (the bench has no supply that follows the corner) into `build/signoff/gomrail.sim.hotplug`.

## Supply ramp window

The detector's RC is 101 kOhm times 2.9 pF, 0.29 us nominal. The project's own rows run the wake bench at a 5 us ramp, twice the specification's rate, with MU's p-well junction left out (as extraction leaves it) and put back as 0.8 pF at the bench (pwell).

| Corner | Stress, 10 us ramp (V) | Stress, 5 us ramp (V) | Peak clamp current, 10 us / 5 us (uA) | Shortest ramp, transistors, b1a1163 | Shortest ramp, model (us) |
|---|---|---|---|---|---|
| tt | 1.783 | 1.783 | 6.8 / 13.6 | 2 us (1 us draws 369 mA) | 1.41 |
| ss | 1.645 | 1.645 | 6.8 / 13.7 | 2 us (1 us draws 225 mA) | 1.33 |
| ff | 1.941 | 1.941 | 7.0 / 14.1 | 3 us (2 us gives 2.005 V) | 1.78 |
| ss_rclow | 1.948 | 1.948 | 6.7 / 13.5 | 1 us or less (1.894 V, 58 uA) | 0.94 |
| ff_rchigh | 1.941 | 1.941 | 8.7 / 18.4 | 4 us (1.970 V; 3 us gives 1.984 V) | 3.76 |

- Every 5 us figure is the worse of pwell = 0 and 0.8 pF.
- Since MU grew to 4000 um, ML's drain-source voltage at the operating point sets every stress figure, and the ramp adds nothing to it. Before, MU's drain-source voltage at the end of the ramp set them.
- The transistor column is from `signoff sim signoff/gomrail.toml wake --samples 0 --at ramp=4u,3u,2u,1u --at pwell=0,0.8p` on revision b1a1163, before the gate-voltage limiter, and was not rerun on this revision. A ramp is tolerated when the largest device voltage stays at 1.98 V or less and the clamp draws 1 mA or less, with and without the junction.
- The model's column is the shortest ramp that holds both, from the model bench's parameters on this revision (`python3 -m gomrail.model ramp`). It takes the device voltage from a line through the 10 us and 5 us transistor ramps (model section).

### 2 us ramp to 3.6 V and the 1.90 V margin

Rows of the project's own run the wake bench at a 2 us ramp to 3.6 V at every corner, with and without the junction, and hold the clamp current to 1 mA and the device voltage to 1.98 V. Further rows hold the device voltage at DC and through the 10 us and 5 us ramps, at three sigma and at the crossings to 1.90 V. The 2 us figures below are from `signoff sim signoff/gomrail.toml wake --samples 0 --corner tt,ss,ff,ff_rchigh,ss_rclow --at ramp=2u --at vdd=3.6` on the cells of revision 6081f43.

| Corner | Stress, pwell 0 (V) | Stress, 0.8 pF (V) | Peak clamp current, pwell 0 / 0.8 pF (mA) |
|---|---|---|---|
| tt | 1.933 | 1.933 | 0.037 / 0.038 |
| ss | 1.948 | 1.948 | 0.041 / 0.041 |
| ff | 1.986 | 1.973 | 0.043 / 0.043 |
| ff_rchigh | 2.435 | 2.433 | 96.3 / 96.2 |
| ss_rclow | 1.948 | 1.948 | 0.033 / 0.034 |

- The clamp fires at ff_rchigh, and MU's drain-source voltage sets that stress. At ff MU's drain-source voltage reaches 1.986 V without the junction.
- Every 1.90 V row is missed today. At DC and through the 10 and 5 us ramps ML's drain-source voltage gives 1.941 V at ff and ff_rchigh and 1.948 V at ss_rclow, 1.956 V at three sigma and 1.962 V at sf (the sign-off run on revision 40c4a52, above). These rows share their runs with the 1.98 V rows.

## Standby current

| Corner | Rail current |
|---|---|
| tt, 27 C, 3.3 V | 3.55 nA |
| ff, 85 C, 3.6 V | 0.256 uA |

The limiters add nothing measurable, and MU's fourth row adds about 15% at ff. The hot figure is a tenth of the plan's 1 to 2 uA estimate for the clamp stack alone, and well inside the 2 uA stretch row. The model's fit of the standby current against temperature gives the curve in the datasheet.

## Device voltages at DC and during wake-up

The stress measurement reads every MOS of the simulated netlist and reports the largest of its gate-source, gate-drain, gate-bulk and drain-source voltages.

| Corner | DC and 10 us ramp (V) | Power-down (V) |
|---|---|---|
| tt | 1.783 | 1.678 |
| ss | 1.645 | 1.541 |
| ff | 1.941 | 1.883 |
| ss_rclow | 1.948 | 1.818 |
| ff_rchigh | 1.941 | 1.894 |

- ML's drain-source voltage at the operating point sets every DC and ramp figure, and ML's gate-source voltage over the power-down (DRV pulled by the coupling MIMs as the rail falls).
- In the P stack, N1 and N2 are tied through 101 kOhm to V23 and V13, so each pfet holds about VDDH/3 whatever the leakage ratios.
- Three sigma over ten mismatch samples adds 8 mV to the worst figure (1.956 V at ss_rclow).

### Crossings

The locked configuration gomrail_crossings runs HBM and wake where the five corners do not reach. Every row is met.

| Crossing | Worst figures over the three crossings |
|---|---|
| Stress (V) | 1.962 (sf, 3.6 V, 85 C) |
| Peak clamp current, 10 us ramp (uA) | 8.5 (sf) |
| Mid-rail ratio | 0.506 to 0.515 |
| HBM peak (V) | 4.37 (ss, 3.0 V, 85 C) |

The stress at sf is 18 mV inside 1.98 V, the smallest margin of any row, and is set at the operating point as at the five corners.

The other crossings were run outside CI with wake and leak, from a copy of the crossings configuration with five more corners (`signoff sim signoff/extra/crossings_more.toml wake leak --samples 0`, whose first lines give the corners), on the netlists of revision 40c4a52.

| Crossing | Stress (V) | Peak clamp current (uA) | Mid-rail ratio | Standby (nA) |
|---|---|---|---|---|
| fs, 3.6 V, 0 C | 1.916 | 7.4 | 0.503 | 0.41 |
| tt, 3.0 V, 0 C | 1.511 | 6.2 | 0.502 | 1.5 |
| tt, 3.6 V, 0 C | 1.935 | 7.4 | 0.503 | 0.76 |
| tt, 3.0 V, 85 C | 1.645 | 6.2 | 0.511 | 70 |
| tt, 3.6 V, 85 C | 1.951 | 7.5 | 0.511 | 94 |

None fails, so none is kept as a row.

## Mid-rail and the ladder

The ladder holds VMID at 0.503 to 0.521 of VDDH 100 us after the ramp at every corner, and at 0.522 at three sigma of ten mismatch samples (0.491 to 0.494 before MU grew to 4000 um, whose larger gate loads VMID). The diode string (4/4 um pfets) carries 0.1 nA at tt and sets only the DC point. The 101 kOhm from VX pulls VMID only by the leakage difference of MU and ML.

The ladder is sized by its taps' gate loads, not by the HBM spike. Each tap must see ten times the gate that it drives, counted as its capacitance to both rails through the ladder, with Cox = 8.3 fF/um2 from the kit's nfet_01v8 card. VMID drives MU's 450 um2 (3.7 pF) and has 38.8 pF, V23 drives P2's 500 um2 (4.2 pF) and V13 drives P3's 300 um2 (2.5 pF), and both have 43.7 pF. One stacked pair fewer of each kind leaves VMID and V23 short of that, so the ladder is 16 pairs of each kind: 96 units of 30 x 30 um, 9.7 pF in series from VDDH to VSS, against 102 units and 10.3 pF before. MU's growth to 4000 um put 600 um2 (5.0 pF) on VMID, which the ladder now holds only 7.8 times. The rows are met with the ladder as drawn, and the unit test of the rule is kept as a listed miss (signoff/pending).

On revision 9cd2836 we sized it with the bias as its schematic and the other cells extracted, on a copy of the sign-off configuration with the bias netlist as a variable.

| Pairs of each kind | HBM peak, ss_rclow, 0 C (V) | DRV = 1 V (ns) | 5 us ramp at ff_rchigh, stress with pwell 0 / 0.8 pF (V) |
|---|---|---|---|
| 17 (the old capacitance) | 4.264 | 0.784 | |
| 9 (half) | 4.241 | 0.740 | 1.966 / 1.937 |
| 16 | 4.262 | 0.777 | 1.941 / 1.921 |

Halving the ladder does not raise the HBM peak, against the 6.6 V of the plan's estimate, because the DRV coupling MIM starts ML before the rail has charged the ladder, and the peak now falls at the current crest. The rail capacitance that the ladder gives is therefore not worth area of its own, and a separate rail capacitor was not added. The half ladder would still hold the 5 us ramp at 1.966 V, but it leaves the taps at about half the ten-to-one rule.

cap_mim_m3_2 has the same area and perimeter cards as cap_mim_m3_1 in the kit's models, so each stacked pair (met3, met4 and met5 on three successive taps) keeps the tap ratios exactly and halves the ladder's footprint.

## Detector and on-time

After the 7 V step the rail current stays above 10% of its peak (about 100 mA) for 1.30 us at ss_rclow and up to 3.20 us at ff_rchigh. The halved RC (0.59 to 0.29 us) bought the ramp window with on-time that the 1 us row can spare, and the P1 limiter takes a little more, because it charges the detector capacitor while the rail stands above VRC by two thresholds.

| Corner | On-time (us) |
|---|---|
| tt | 2.05 |
| ss | 2.22 |
| ff | 1.91 |
| ss_rclow | 1.30 |
| ff_rchigh | 3.20 |

## TLP and the loop's stability

The tlp bench drives ten 100 ns pulses from a 50 Ohm line, 0.1 to 2.6 A into a short, through the 0.5 Ohm bus into the unpowered rail, 4 us apart in one transient, with a 10 ns rise and again with 1 ns. It reads the pad voltage and current over 70 to 90% of each pulse. The loop from the rail through the detector, the driver and ML back to the rail must settle within each pulse, and the ripple over that window is held to 20 mV by a row of the project's own at every corner and both rises.

| Corner | Pad at 1.3 A (V) | Largest ripple, 10 ns / 1 ns rise (mV) | Overshoot at the 1.3 A level, 10 ns / 1 ns (V) | Largest overshoot, 1 ns (V) |
|---|---|---|---|---|
| tt | 4.214 | 4.69 / 3.02 | 0.01 / 0.08 | 0.08 |
| ss | 4.287 | 1.14 / 1.18 | 0.00 / 0.07 | 0.08 |
| ff | 4.607 | 3.19 / 2.91 | 0.07 / 0.08 | 0.11 |
| ss_rclow | 4.301 | 5.99 / 2.98 | 0.01 / 0.16 | 0.20 |
| ff_rchigh | 4.496 | 3.33 / 2.99 | 0.06 / 0.07 | 0.10 |

- The ripple is at most 6 mV, against under 1 mV before the limiter, and no corner rings. The DRV limiter now sets ML's gate at the top levels, and the ripple is its small-signal settling.
- The pad voltage at 1.3 A is held at 4.75 V or less by a row of the project's own, so that the overshoot of a 1 ns edge stays under the specification's 6 V. With the 4.4 pF coupling the 1 ns overshoot at 1.3 A is 0.16 V at most (1.18 V before). The half-ML fault fails that row.
- The driver's inner-node resistors leave charge on V13, VMID and V23 in every pulse, which only the diode string drains, so the taps stand a little high at the top levels. The 2 kV figures are not affected, because the 1.3 A level comes sixth.

## Model

`gomrail/model/` solves the HBM tester, whose values it reads from the hbm bench's `.param` lines, with scipy into three states of the clamp: the rail charge on C_rail, the clamp current I(V, G) and ML's gate G.

- I(V, G) is the clamp cell's DC table with MU's gate at V/2, scaled onto the quasi-static TLP points.
- dG/dt = k dV/dt + I_drv(V, G) / C_g, with I_drv from the driver cell's DC table. k, C_g and C_rail are fitted to one 1 ns, 1.3 A pulse on the macro, so the trigger's delay and the turn-on spike come from the same solve as the crest.
- The standby current is I = A (T/300 K)^n exp(-Ea/kT), fitted to the macro's operating point at 0, 27, 55 and 85 C at the corner's own supply.
- A supply ramp gives VRC a lag of RC dV/dt (RC from the detector cell), the driver's DC transfer at that lag gives DRV, plus the rail's coupling into DRV, and the clamp's DC table gives the current. The device voltage is not modelled. It comes from a line in ramp slope through the 10 us and 5 us transistor ramps of the macro at the same corner.

The model bench (`model` in signoff/gomrail.toml, a command that lists the four cells) runs every block simulation at the corner being judged, through signoff's header and netlists, writes the parameters to `build/model/CORNER.json`, and runs a transistor HBM at 2 and 4 kV. `python3 -m gomrail.model sweep`, `ramp` and `leak` then run the long sweeps from those files. `gomrail/fits.py` holds the fits, `gomrail/tlp.py` the TLP measurement, `gomrail/parameters.py` the parameter files and `gomrail/model_bench.py` the bench. One model bench took about 212 s at tt.

| Corner | Model, 2 kV (V) | Transistors, 2 kV (V) | Error (%) | Model, 4 kV (V) | Transistors, 4 kV (V) | Error (%) |
|---|---|---|---|---|---|---|
| tt | 4.133 | 4.072 | 1.50 | 6.448 | 6.394 | 0.85 |
| ss | 4.248 | 4.150 | 2.36 | 6.111 | 6.056 | 0.91 |
| ff | 4.056 | 4.140 | 2.04 | 7.166 | 7.443 | 3.72 |
| ss_rclow | 4.249 | 4.163 | 2.07 | 6.102 | 6.071 | 0.51 |
| ff_rchigh | 4.040 | 4.103 | 1.53 | 7.139 | 7.324 | 2.53 |

- At every corner and both levels the peak falls at the current crest. The locked row holds the 2 kV error within 10% at every corner in CI, and the project's row model_hbm_peak holds the model's own 2 kV peak at 4.6 V or less (4.25 V at ss_rclow), which the half-ML fault fails.
- At ff and ff_rchigh the trigger fit puts ML's gate capacitance at its 100 pF bound, with 0.47 to 0.53 V rms error over the 1 ns pulse (0.08 to 0.16 V at the other corners), because the limiter and the 4.4 pF coupling hold DRV where the fit's single capacitance cannot follow. The peak still agrees within 2.04%, since the crest sets it.
- A level above the judged 2 kV whose model rail leaves the clamp table prints model_held_KVkv = 0 and no model figures for that level.
- On revision 0341421, before the limiter, the model gave 9.74 V at 8 kV at ss and 13.78 V at tt, and at ff and ff_rchigh the rail passes the top of the clamp table (15 V) from 5.5 kV on, because the channels alone carry only about 3.6 A there even at 20 V, and the sweep says so rather than extrapolating.
- The model leaves out snapback and self-heating, which the kit does not model, the tap charge that the stepped TLP leaves, and every device voltage but MU's and ML's drain-source under a ramp. The review table gives the run that bounds each.

## Layout and extraction

Each drawn cell is one Magic script in `layout/` that places the kit's generators and paints its own wiring, and the macro's script places the four leaf GDS files as they passed their own checks. `make layout` writes the GDS, `make lvs` runs the match through `signoff extract`, and `make pex` merges the extracted fingers into devices of at most 10 fingers, keeping every capacitor, and restores `rs_int=0` on the detector diode.

| Cell | Size (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|
| gomrail (macro) | 864.25 x 111.825 | 96,645 | 15,390 |
| gomrail_bias | 586.33 x 110.75 | 64,936 | 9,263 |
| gomrail_clamp | 104.25 x 55.95 | 5,833 | 3,495 |
| gomrail_driver | 37.25 x 271.25 | 10,104 | 1,926 |
| gomrail_detect | 70.05 x 66.75 | 4,676 | 274 |

The areas and wiring are signoff's figures from the drawn configurations, and the sizes are the GDS bounding boxes. The driver, detector and macro rows are from `signoff run` of gomrail_driver, gomrail_detect and gomrail_macro after the hold was drawn, and the bias and clamp rows from the earlier run, whose cells did not change. Every cell and the macro are DRC clean and match their schematics. The macro is 6.4 times the kit clamp's 15,000 um2, and the ladder is two thirds of it. The limiter's devices, the wider MU and the larger coupling MIMs grew the clamp and the driver inside the first outline, and the hold then lengthened the driver by 99 um, which widened the macro by 95 um. Each drawn configuration also meets its own row on its extraction: 4.07 V HBM peak on the whole macro, 4.04 V on the driver and 1.22 us on-time on the detector from the hold's runs, and 4.14 V on the clamp (all at ss_rclow) and 0.514 mid-rail on the bias (ff_rchigh) from the earlier run. signoff's DRC runs no density or antenna rules on these cells, as its own note says.

- MU sits in an isolated p-well on VX over a deep n-well, which an n-well ring with n-taps ties to VDDH. ML has its own p-tap ring on VSS, and an outer p+ ring on VSS surrounds the clamp.
- The clamp's VDDH, VSS and VX straps are sized for 2.6 A (4 kV) at 20 mA per um of metal width, at least 136 um at every cut. MU's fourth row of 200 fingers sits in the same isolated p-well.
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
