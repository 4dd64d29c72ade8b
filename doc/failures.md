# Design failures

Each entry is a failure met while bringing the circuit up, with its cause and the fix that went in. The figures come from `signoff sim signoff/gomrail.toml BENCH` runs of the bench named in the entry, on the cut that the entry describes.

## Operating point fails with the kit's well diodes

- **Seen.** The leak bench stopped with "Transient op failed, timestep too small", and the clamp cell alone would not converge at DC once MU's p-well junction was in.
- **Cause.** The kit's parasitic p-well to deep n-well diode and the p+/n-well diode carry series resistances of 0.9 and 0.6 pOhm. Divided by the junction area this puts a conductance near 1e12 S on VX and VRC, which sit on nA currents, and the matrix loses all precision there. A 1 GOhm resistor on the same diode fails the same way, while the diode on a driven node converges.
- **Fix.** The detector diode passes `rs_int=0`, as the kit's own ESD diodes do. The p-well junction, whose card takes no such parameter, is its reverse-biased capacitance (0.8 pF), because its leakage is under 0.1 nA. The deep n-well to substrate diode sits between two driven rails and is kept as the kit's device.

## Wake operating point taken at 0 V

- **Seen.** The wake bench ran for over five minutes without finishing.
- **Cause.** With `dc {vdd} pwl(...)` on the supply, ngspice 45 starts the transient from the DC value, so the run began at the supply and stepped to 0 V at t = 0. The operating point also had not converged (the diode problem above).
- **Fix.** The supply is a plain PWL from 0 V, and the operating point at the supply is a one-point DC sweep of that source.

## HBM overshoot at turn-on

- **Seen.** The first cut (P1 40 um, P2 400 um, P3 200 um) gave 6.10 V at tt, with the peak at 0.78 ns, long before the 1.3 A current peak (4.15 V at 18 ns).
- **Cause.** The rail rises at about 7 V/ns into 15 pF while the HBM current ramps through the tester's inductance. DRV reached 1 V only at 0.87 ns, because P1 dropped 0.9 V and P2 had only VDDH/3 of gate drive.
- **Fix.** P2 to 1000 um and P3 to 600 um, and P1 to 120 um. DRV now reaches 1 V by 0.73 ns at tt, and the worst corner (ss_rclow, 0 C) peaks at 5.47 V.

## Clamp fires during the ramp at ff

- **Seen.** With P1 at 100 um and L = 0.15 um the ramp drew 103 mA at ff and 575 mA at ff_rchigh, and the hot standby current was 6.2 uA.
- **Cause.** At ff and 85 C a 0.15 um pfet_01v8 leaks 7.6 nA/um with no gate drive and passes 0.3 uA/um at the ramp's 0.3 V lag. P1 lifted DRV to 0.8 V during the ramp and to 0.23 V in standby.
- **Fix.** P1 at L = 0.25 um. Its leakage falls about 1000 times (3.5 pA/um off, 0.3 nA/um at 0.3 V) for a quarter less drive at full gate voltage. The ramp now draws at most 6.6 uA and hot standby is 0.22 uA.

## P1 holds 2 V at DC with a short P2

- **Seen.** With P1 at L = 0.25 um and P2 still at 0.15 um, the wake bench measured 2.06 V across P1 at the operating point at ff.
- **Cause.** N1 settles where P1's leakage equals P2's. A 0.15 um P2 leaks about 1000 times more per um, so it pulled N1 down to 1.54 V instead of near V23.
- **Fix.** P2 and P3 at L = 0.25 um as well, widened to 2000 and 1200 um (and P1 to 200 um) to win back the HBM turn-on. The worst HBM peak went from 6.33 V with the narrower stack back to 5.85 V.

## VRC lags a fast power-down

- **Seen.** Over the 0.1 us power-down VRC stayed up to 0.85 V above VDDH at ss_rclow with a 2 x 2 um detector diode, and P1's gate-drain voltage reached 1.95 V.
- **Cause.** The diode must discharge the 2.9 pF detector capacitor at 36 V/us, about 0.1 A, which a small diode carries only with a large forward drop.
- **Fix.** A 20 x 20 um diode. The largest device voltage over the power-down is now 1.87 V, on MU at the start of the power-down.

## VX lags VMID during the ramp

- **Seen.** The largest device voltage at ss_rclow was MU's drain-source voltage, 1.92 V, at the end of the ramp, with VX 0.12 V below VMID.
- **Cause.** During the ramp VX follows by capacitive coupling alone, and VX had less capacitance to VDDH (MU's drain junction, the p-well) than to VSS (ML's drain junction, the wire).
- **Fix.** A 0.6 pF MIM from VDDH to VX. MU's worst drain-source voltage fell to 1.83 V. A 1 pF capacitor overshot and gave 1.92 V again.

## Driver inner nodes set by leakage at DC

- **Seen.** At ss, 3.0 V and 85 C the operating point put N1 at 0.78 V and N2 at 0.74 V, so P1's gate-drain voltage was 2.22 V. At sf, 3.6 V and 85 C (res and cap high) N1 sat at 1.26 V and P1's drain-source voltage was 2.34 V.
- **Cause.** With the stack off, N1 and N2 have no DC path of their own, and the ratio of the pfets' leakages sets them. That ratio moves with the process skew and the temperature, and none of the five main corners showed it.
- **Fix.** 101 kOhm from N1 to V23 and from N2 to V13 (two 53.5 um res_high_po segments each) pins each node near the gate of the device above it. The resistors carry only leakage in standby, and the worst stress at the three crossings is now 1.868 V (sf_hot, extracted).

## Clamp fires on a 5 us ramp

- **Seen.** At ff_rchigh a 5 us ramp drew 351 mA with 2.52 V on a device, and a 7 us ramp put 2.11 V across MU.
- **Cause.** The detector's RC of 0.59 us (202 kOhm, 2.9 pF) at 1.36 times nominal left VRC lagging far enough to open P1 on the faster ramp, and the 202 kOhm bleeder let the stack's leakage lift DRV.
- **Fix.** The detector resistor halved to 101 kOhm (RC 0.29 us) and the bleeder cut to 101 kOhm. Halving the capacitor gave the same ramp figures, but the larger capacitor keeps VRC stiffer against coupling. The on-time at ss_rclow fell from 3.09 to 1.31 us on the schematic (1.39 us extracted), still above the 1 us row.

## Rail capacitance does not cure the HBM spike

- **Seen.** With the ramp fixed, the HBM peak was still 5.84 V at ss_rclow and 0 C, a spike at 0.75 ns before ML conducts.
- **Cause.** DRV reached 1 V only after VDDH passed three pfet thresholds. An ideal 10 pF on VDDH, tried in place of any driver change, lowered the peak only to 5.59 V.
- **Fix.** A 0.6 pF MIM from VDDH to DRV lifts ML's gate with the rail against its 4.7 pF, so ML conducts through the first nanosecond. The spike is gone and the peak falls at the 1.3 A current peak (4.51 V worst, extracted).

## Gate coupling lifts DRV during a fast ramp

- **Seen.** With the 0.6 pF DRV coupling and the 202 kOhm bleeder, a 5 us ramp at ff_rchigh gave MU 2.008 V drain-source.
- **Cause.** The MIM pushes a ramp current of about 0.4 uA into DRV, which 202 kOhm turns into 90 mV of ML gate bias.
- **Fix.** The bleeder at 101 kOhm, which halves that offset and leaves 40 uA of the driver's current at 4 V.

## VX balance rests on a junction that extraction drops

- **Seen.** The 0.6 pF MIM from VDDH to VX, tuned with MU's p-well junction (0.8 pF) in the cell, gave ML 1.983 V drain-source at ss_rclow once the junction was modelled at the bench beside the MIM, and MU 1.87 V without the junction.
- **Cause.** The kit's Magic tech has no device for the p-well to deep n-well junction, so the extracted clamp loses it, and a capacitive balance then depends on a capacitance that only the real silicon has.
- **Fix.** 101 kOhm from VX to VMID in place of the MIM ties VX to the mid-rail in about 0.3 us, whatever the junctions. With and without the junction (pwell = 0 and 0.8 pF at the wake bench) the 5 us ramp holds the largest device voltage to 1.939 V at ff_rchigh, extracted.

## One instance of 600 fingers overstates the clamp

- **Seen.** The extracted clamp, finger by finger, peaked 0.22 V higher in the 2 kV HBM run at tt (4.275 V) than the same netlist with MU's 600 fingers in one device (4.055 V). Merging ML alone changed nothing.
- **Cause.** The kit's nfet_01v8 card has one body resistance network an instance. At the HBM peak MU has about 3.2 V across it, and all of its impact-ionisation current flows through that one network, forward-biasing the body. An instance of nf = 600 read Vth 0.39 V against 0.71 V for one finger, and the threshold falls steadily with nf (0.65 V at nf = 200). The pfets, far below impact ionisation, gave the same figures either way.
- **Fix.** MU and ML are written out as 60 devices of 10 fingers each in the schematic, with no `m`, so that every device also draws its own mismatch, and the merged extraction writes at most 10 fingers a device. The merged clamp now peaks at 4.272 V against 4.275 V finger by finger.

## Extracted detector stalls the step run

- **Seen.** The step bench on the detector's Magic netlist was still in its transient after 18 minutes.
- **Cause.** Magic writes the pd2nw diode without `rs_int=0`, and its default internal resistance stops the solver on VRC, as in the failure above on the kit's well diodes.
- **Fix.** `make pex` restores `rs_int=0` on that diode when it merges the fingers, and the detector's row runs in seconds.

## Layout slips met while drawing

- **Doubled via3 cuts.** Where a column's via3 area merged with a band's, Magic wrote two offset sets of cuts on the nearby VX columns. KLayout's deck flagged about 5,000 via3.1_b and via3.2 errors that Magic's own DRC passed. The column vias now stop short of the bands.
- **MU's p-well.** Magic rebuilds the p-well from GDS only across gaps under about 1.1 um, so the MU rows end 0.5 um from the VX tap ring, through which each row's body joins VX.
- **Open resistor ends.** A 0.4 um gap between the driver's gate columns and their track stubs left the V23 and V13 resistor ends open, which LVS reported.
- **Generator under -dnull.** `magic::gencell` fails on its first call in batch mode, so the scripts build each device with `magic::gencell_makecell` and place it with `getcell`.

## Stacked MIM shorts the shared plate

- **Seen.** The first stacked ladder unit failed Magic's cap2m.8 and cap2m.11 checks. A centred cap_mim_m3_2 covered the m3_1 generator's met4 bottom-plate strip, and an offset one left the full top-plate contact straddling its edge.
- **Cause.** The two generators put their plate contacts on the same met4, and neither leaves room for the other's.
- **Fix.** The m3_1 units are drawn with their top-plate contact anchored west (`ccov +90`) and each m3_2 unit is placed 2 um west of its m3_1.

## Stacked vias wrote no cuts

- **Seen.** LVS of the first drawn bias cell split V23 into two nets, while Magic's DRC reported nothing.
- **Cause.** A via3 stacked directly on a via4 on the V23 island was written to GDS without cuts.
- **Fix.** The two vias sit side by side. The same cell also had its row bands 0.94 um from the next row's met4 plate, which KLayout flagged 64 times as cap2m.2b, and the bands now stop 1.2 um away.

## The macro's first floorplans

- **Seen.** The first macro left the bias's room above the other three cells, which would have made it about 586 x 253 um. The next one put the bias strip beside the 140 um driver at 741 x 140 um (103,971 um2), of which about 24,000 um2 was empty.
- **Cause.** The bias came out as a 586 x 110.5 um strip, and the driver is taller than it.
- **Fix.** The driver is turned by 90 degrees and laid across the clamp and the detector, so the three small cells fit in a column no taller than the bias. The macro is now 769.05 x 111.825 um (85,999 um2).

## Top-level wiring near wide metal

- **Seen.** Magic flagged met2.3a where the VRC line met the detector's wide VRC plate at the corner of its riser, and met4.5b where VMID's turn ran 0.35 um from the bias's 3.76 um met4 band.
- **Cause.** Metal wider than 3 um needs 0.4 um of space, and a line that touches a wide plate only at a corner is spaced from it as from a separate shape.
- **Fix.** The VRC line joins the plate 0.3 um clear of the riser's corner, and VMID and V23 were moved up by 0.05 um.

## Pin stripes over the detector's capacitors

- **Seen.** With the detector unmirrored, the VDDH met5 stripe lay over its MIM top plates, and VRC's coupling to VDDH in the extraction rose from 31 to 106 fF.
- **Cause.** The MIM top plate is VRC, and met5 over it forms a second capacitor from the rail to the detector's node, which speeds VRC's response to a rail edge.
- **Fix.** The detector is mirrored so that its MIMs sit at the far end, and both stripes stop 1.4 um short of them (36 fF).

## Leakage operating point settles the taps elsewhere

- **Seen.** The model bench's standby run at ss and 27 C failed Newton, and ngspice's transient fallback reported -6.6 nA of rail current.
- **Cause.** Runs that started from the previous temperature's solution settled V13, VMID and V23 elsewhere, because their pA currents are below the solver's abstol.
- **Fix.** One run a temperature, the taps given nodesets at their fractions of the supply, `itl1=1000`, and a run that falls back to a transient now fails.

## Stepped TLP leaves charge on the taps

- **Seen.** Fitted to the ten 100 ns pulses of the tlp record, the model's gate dynamics missed DRV by 0.15 V rms, and on the earlier ladder VMID stood 0.10 V high before the last pulse.
- **Cause.** The driver's inner-node resistors put charge on V13, VMID and V23 in every pulse, which only the diode string drains, far slower than the 4 us gaps.
- **Fix.** The gate dynamics are fitted to one fresh 1 ns, 1.3 A pulse and the driver's DC table, which fits DRV within 15 to 23 mV rms. The stepped record still sets the quasi-static I-V, and the deck notes the tap charge.

## Fits that bent on a fired ramp or a plain law

- **Seen.** The device-voltage line of the ramp model bent at ff_rchigh, and a plain Arrhenius law missed the standby current by 17% at ss_rclow.
- **Cause.** A 2 us transistor ramp fires the clamp at ff_rchigh (517 mA, 2.56 V), so it is not a point of the unfired line, and the standby current mixes junction and subthreshold paths with different temperature laws.
- **Fix.** The line uses the 10 us and 5 us ramps, and the bench refuses if either fires. The standby law carries a (T/300 K)^n factor, fitted with A and Ea, which misses by 0.7 to 4.5%.

## TLP rows refused for a missing supply

- **Seen.** The first sign-off run with the TLP rows stopped with an error on all three: the tlp deck never uses {vdd}, which their corners set.
- **Cause.** The pulses strike the unpowered rail, and a row at corners with a supply must say why its bench takes none.
- **Fix.** Each TLP row gives that reason, as the HBM and step rows do.

## HBM bench past 4 kV at ff_rchigh

- **Seen.** `make hbm KV=5 CORNER=ff_rchigh` stopped with 'Timestep too small' at 11.6 ns (0 C) and 22.4 ns (85 C), on the body node of one merged ML finger group of the extracted clamp. At 4 kV all three runs of the corner finished, with an 11.7 V peak at 0 C.
- **Cause.** The kit's channels alone carry the discharge, with no snapback, so past 4 kV the rail climbs past 10 V and the body junctions of ML's extracted devices take steps the solver cannot follow.
- **Fix.** The make targets accept KV above 0 and up to 4 kV, and higher levels belong to the model's sweep.

## Powered HBM overshoots the rail and the gates

- **Seen.** With the rail held at the supply through 10 Ohm and 10 nH, the 2 kV HBM peaked at 6.23 V at tt (0 C) and 6.74 V at ss_rclow (0 C), against 4.27 V unpowered. Every peak lies between 0.60 and 0.69 ns, in the turn-on, while the discharge current is still under 0.3 A. The oxide measurement gave 3.06 to 3.31 V across MU's gate and VDDH at the same instant, and 3.63 to 3.86 V on ML's gate (DRV to VSS) at the current's crest on the unpowered rail, against the 3.0 V target.
- **Cause.** The clamp takes as long to turn on as it does unpowered (DRV reaches 1 V at 0.69 to 0.72 ns), so the rail climbs about 3 V in the first nanosecond as before, but from the supply instead of 0 V. With the detector's capacitor charged, VRC starts at VDDH, and DRV never passes 1.4 to 1.8 V afterwards. On the unpowered rail the driver's stack stays on through the crest and pulls DRV up with the rail, so ML's gate carries most of the rail. The supply network carries 0.15 to 0.17 A of the 1.3 A crest (12 to 13%), so the clamp holds the rail.
- **Fix.** The gate-voltage limiters, 4.4 pF of coupling from VDDH to DRV and a wider MU (the next entries and the design notes). The powered peak is now the late rise after the clamp slews off, not the turn-on spike.

## Diode stacks as gate limiters

- **Seen.** Three diode-connected pfet_01v8 of 200 um from DRV to VSS let ML's gate reach 3.53 V at ss and 85 C, and three of 20 or 60 um from VDDH to VRC let P1's source-gate voltage reach 3.22 to 3.26 V at ss_rclow and 0 C.
- **Cause.** The driver puts tens of mA into DRV at the crest, more than a 200 um stack takes at a low drop, and three pfet thresholds at ss and 0 C already sum to about 2.3 V. P1's worst moment is the rail's first nanosecond, before the stack has caught up.
- **Fix.** DRV is held by one 80 um pfet from DRV to VSS with its gate on V13, so the limit follows the rail through the ladder at one threshold above VDDH/3. P1 is held by two diode-connected pfets, which the faster DRV coupling (below) keeps within reach.

## An nfet limiter on VRC overstresses its own oxide

- **Seen.** An nfet from VDDH to VRC with its gate on V23 held P1 to 2.77 V, but its own gate-bulk voltage reached 4.44 V in the powered discharge and sits at 2.4 V at DC with the supply at 3.6 V.
- **Cause.** Its body is the substrate, so its gate-bulk voltage is V23 itself. With the gate on VMID it would hold 1.8 V at DC but still 3.3 V in the powered spike.
- **Fix.** pfets in wells of their own, whose gate-bulk voltage is their own drop.

## The limited gate costs the pad budget

- **Seen.** With ML's gate held near 2.75 V the 2 kV peak rose from 4.52 to 4.64 V at ss and 85 C, over the 4.6 V pad budget.
- **Cause.** ML's on-resistance grows as its gate drive falls, VX rises, and MU's gate-source voltage (VMID - VX) falls by as much.
- **Fix.** A fourth row of 200 fingers on MU (4000 um). A fourth row on ML instead gave 4.45 V, but its extra leakage pulled VX and, through the 101 kOhm tie, VMID down, until MU held 1.97 V in a 5 us ramp at ff_rchigh and the mid-rail ratio fell to 0.47.

## Coupling MIM fires the clamp on a 5 us ramp

- **Seen.** With 4.4 pF from VDDH to DRV and the 101 kOhm bleeder, a 5 us ramp at ff_rchigh drew 2.2 mA, put 2.52 V across MU and left the mid-rail ratio at 0.43 (schematic).
- **Cause.** The MIM drives 3.2 uA into DRV on that ramp, which lifts DRV by about 0.3 V across 101 kOhm, enough for ML to conduct and pull VX down.
- **Fix.** The bleeder's two 101 kOhm segments are put in parallel (25 kOhm). The same ramp draws 17 uA and the largest device voltage is 1.94 V (schematic).

## Generator cells placed off by a guard ring

- **Seen.** The first drawn limiter shorted V13, DRV and VSS, and its four fingers came out as four devices with their gates floating.
- **Cause.** `magic::gencell` places a cell by its lower left corner, not its centre, and a fet with a guard ring a further 0.265 um out, so every strip lay a quarter pitch off the vias that were placed for it.
- **Fix.** Each generated device is placed from its centre minus its half size, with the guard ring's offset for fets.

## The swapped-detector fault no longer fails the HBM row

- **Seen.** With the detector's resistor and capacitor swapped, the 2 kV peak at tt was 4.67 V, inside the 6 V row that the fault was aimed at.
- **Cause.** The 4.4 pF coupling MIM and the 25 kOhm bleeder turn ML on for about 250 ns without any help from the detector.
- **Fix.** The fault is aimed at the typical standby row. With the swap only the P1 limiter's diodes hold VRC up (1.87 V at tt), P1 conducts, and the rail draws about 17 uA against 0.5 uA.

## Half-ML fault voids the model bench

- **Seen.** In the first `.ci/run` with the row model_hbm_peak, the half-ML fault was not counted as caught. At ff and one more corner the model bench exited with "the rail reaches 934 V at 4 kV, past the fitted range of 15 V", so those runs gave no value and the row could not go from pass to fail.
- **Cause.** The bench solved the model at every transistor level and failed on the first that left the clamp table, although only the 2 kV level is judged. Half of ML cannot hold 4 kV inside 15 V.
- **Fix.** A level above the judged one that leaves the table prints model_held_4kv = 0 and no model figures for that level, and the judged level still fails the bench when it leaves the table. The second run caught the fault at every corner (4.92 to 5.55 V against 4.6 V).

## Powered peak after the bench's window

- **Seen.** With the limiter in, the powered rail at ss_rclow and ff, 0 C was still rising when the 200 ns run ended, so the peak was read at the window's end.
- **Cause.** On the powered rail DRV falls below 1 V while the tester still delivers a few hundred mA, the clamp slews off, and the supply network takes the rest only as the rail climbs. The rail peaks near 280 ns.
- **Fix.** The powered run lasts 600 ns, four tester time constants, and the peak at ss_rclow, 0 C reads 5.59 V against 5.48 V at the 200 ns window's end.

## ML's fourth row against the ramp

- **Seen.** With ML widened to 3600 um (a fourth row of 180 fingers), the operating point fell from 1.948 to 1.857 V at ss_rclow, but MU's drain-source voltage at the end of a 5 us ramp at ff_rchigh rose from 1.924 to 1.947 V, over the 1.90 V margin. At 4000 um the operating point at ss and ss_rclow converged to a wrong solution with VX near 0 V.
- **Cause.** On a fast ramp the coupling MIMs lift DRV to 0.13 V across the 25 kOhm bleeder, ML conducts a few uA at ff and 85 C, and MU needs 0.09 V of gate drive to carry it, so VX lags VMID. A wider ML carries more at the same DRV. A smaller VX resistor (50 kOhm) changed nothing, because MU's gate drive, not the tie, sets the lag.
- **Fix.** The bleeder is four 50.5 kOhm segments in parallel (12.6 kOhm), which halves DRV on a ramp. MU then holds 1.852 V at the end of the 5 us ramp at ff_rchigh, and ML 1.857 V at the operating point at ss_rclow (scratch decks from signoff's run decks on the extracted cells, ML and the bleeder added by hand).

## A diode-fed hold gate never fires on a strong clamp

- **Seen.** With HG fed from DRV through a coupling MIM and a p+/n-well feed diode into HG's own MIM, the 2 kV discharge into the rail held through 1 kOhm still reached 7.37 V at ff, 0 C and 6.26 V at ff_rchigh, 0 C (at about 845 ns), and HG peaked at 0.52 V. Larger coupling, a wider pull-down (64 um) and 50 kOhm in series changed nothing there.
- **Cause.** On a powered rail DRV rises only as far as ML needs to carry the discharge, 1.31 V at ff and 0 C. The feed diode drops 0.6 to 0.75 V while it charges HG, so HG stays below the pull-down's threshold and the clamp slews off as before.
- **Fix.** HG follows DRV through the coupling MIM alone and decays through its bleeder, with a diode from VSS that catches it when DRV falls. The hold starts at every corner (HG 1.3 to 1.9 V), and the 1 kOhm peak is 5.29 to 5.61 V.

## The kit's substrate diode stalls the solver

- **Seen.** With a pw2nd diode as HG's reset diode, every 6 us powered run stopped advancing near 3.65 us, long after the clamp had let go, while the same runs without the hold, or with an ideal diode, finished in seconds.
- **Cause.** The kit's pw2nd card, with HG recovering through -0.1 V of forward bias, drives ngspice to ever smaller steps. Gear integration, a 0.2 ns step limit and the card's own series resistance did not help.
- **Fix.** The reset diode is a pd2nw, p+ on VSS in an n-well on HG, whose junction to the substrate points the same way.

## A pull-down on VRC overstresses itself in the power-down

- **Seen.** With the hold's pull-down on VRC, the upper device held 2.076 V from gate to drain over the 0.1 us power-down at ss_rclow (2.00 V at ff_rchigh), against 1.98 V.
- **Cause.** In a fast power-down VRC stands a diode drop (about 0.8 V at 0.1 A) above the falling rail, while the upper gate follows VMID down with the ladder.
- **Fix.** The pull-down sits on the detector's resistor midpoint NR1, which stands only half the diode drop above the rail. The upper device then holds 1.82 V at ss_rclow. A divider of 50 kOhm from VDDH to the pull-down's drain did the same, but it put 100 kOhm across the detector's resistor and cut the on-time at ss_rclow to 0.72 us.

## A 2 us ramp fires the clamp at ff_rchigh

- **Seen.** A 2 us ramp to 3.6 V drew 5.8 mA at ff_rchigh and put 2.235 V across MU, with the hold in and the detector at 101 kOhm. With the detector cut to two thirds (67 kOhm) the ramp passed (0.048 mA, 1.923 V) but the on-time after the 7 V step fell to 0.93 us at ss_rclow, and at half (50 kOhm) to 0.73 us.
- **Cause.** The lag on a 2 us ramp at the longest RC brings P1 past its threshold at ff and 85 C, and the on-time scales with the RC at the shortest.
- **Fix.** The detector is cut to 81 kOhm (two 42.8 um segments) and the hold's bleeder raised to 808 kOhm (3.1 us), so that the hold carries the step: 1.24 us at ss_rclow, and the 2 us ramp at ff_rchigh draws 0.07 mA with 1.94 V across MU (scratch decks as above).

## Clamp faults left behind by the wider ML

- **Seen.** The first `.ci/run` on revision 23cfc9d stopped at the faults check of gomrail: the half-ML patch no longer applied to the clamp's schematic and layout script.
- **Cause.** The patches were regenerated for ML's fourth row in a separate worktree and never carried over, so the project still held the patches for three rows of 200 fingers.
- **Fix.** Both clamp patches were regenerated against the 3600 um ML and checked with `patch --dry-run`. Half of ML (360 fingers) lifts the model's 2 kV peak to 4.76 V at tt and 4.82 V at ss_rclow, against the 4.6 V row.

## Pad diodes drawn from tiled generators

- **Seen.** The first gomrail_pad GDS had an outline of 107 x 172 um around an 80 x 119 um drawing. Once that was mended, signoff's DRC reported met1.4 and met1.5 (m1 around mcon) 2 and 324 times in Magic and 8 and 81 times in KLayout, at the ends of the bar contacts and on the latch-up bar.
- **Cause.** The diode generators tiled with `nx` and `doverlap 1` give their cells a boundary shape (235/4) far off the device. Magic cuts mcon up to the edge of a painted mcon area, so met1 drawn to the same edge has no enclosure.
- **Fix.** The diodes are placed in a parts cell and the wiring is painted over a flat copy, as in the detector, which leaves the boundary behind. Every mcon area of the script is painted with met1 grown by 0.06 um around it.


## Negative pad discharges stopped at 0.1 V

- **Seen.** Every NS and ND run of the pad bench, and pad to pad, ended in 'Timestep too small' about 70 ps into the discharge, with DDN forward-biased by 0.106 V. Raising the pw2nd card's fcs to 0.9 by `altermod` moved the stop to 0.188 V. The first fix named the schematic's instance (xddn) and failed on the extraction, whose 52 stripes Magic names X3 to X88.
- **Cause.** ngspice 45 writes the sidewall charge above fcs x php with the bottom junction's F1 (dioload.c), so the charge steps where the two junctions' potentials differ. On pw2nd (php 0.2 V, pb 0.729 V) the step is a third of cjsw times a volt.
- **Fix.** The pad bench sets DDN's cjsw to 0 in its HBM runs, 0.22 pF at 0 V against the tester's 1.5 kOhm, and every path finishes. `make pex` merges each kit diode's parallel stripes into one diode named as the schematic names it, so the bench's `altermod xpad.xddn:ndiode` reaches the extraction too.

## Pad straps over the current rule

- **Seen.** The first drawn gomrail_pad had DUP as 39 stripes of 40 um. Its four straps of each net met the buses with 16 um of each metal, 27 mA per um at 1.3 A, above the 20 mA per um that sized the clamp's straps.
- **Cause.** A strap is 4 um on a 4.6 um pitch, so the stripe length sets how many straps of each net a diode has.
- **Fix.** DUP became 27 stripes of 58 um, as long as DDN's, with the same junction edge. Six straps of each net give 18 mA per um, and the strap term of the estimate fell from 64 to 33 mOhm. Moving DUP's guard ring with the narrower diode put its landing contacts on DDN's top ring next to the stripes' li ends (li.3, 3 in Magic and 1 in KLayout), so the landing now starts over DDN's second bar, where its li ends with a bar's.
