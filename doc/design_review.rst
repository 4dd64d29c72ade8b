Gomrail design review
=====================

The plan was reviewed before design work by reading it against the specification and the kit's model parameters. A second reading added three cases (B1 to B3). A review of the first complete schematic ran it where the five corners do not reach and read its waveforms, and added eight cases (R1 to R8). The model, the ladder's sizing and the TLP bench added six more (L1, T1 and M1 to M4), each from the runs named in its row. A review of the finished circuit against the following work added F1 to F4 and G1, which the gate-voltage limiter and the powered HBM answer, and the limiter itself added L2. A review of the limiter, with runs beyond the project's benches, added H1 to H11, which the retriggered hold and the stress margins answer. The I/O-pad diode pair answers G2 and G5, and its runs added P1 and P2, with the figures of the pad runs on revision 05956e5. The figures of rows 11, R5, F1 to F4, G1, L2 and H1 to H11 are from the sign-off run in ``.ci/run`` on revision 23cfc9d, after the hold, unless they name another run. The other rows keep the figures of the run on revision 0341421, before it, unless they name another run. Every run had all four leaf cells and the macro drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - At ff, 85 C and 3.6 V, MU with its body on the substrate leaks far less than ML, VX sags about 0.35 V below VMID and MU holds over 2 V. A keeper from VMID cannot carry ML's leakage through the diode string.
     - blocking
     - MU sits in an isolated p-well on VX over a deep n-well on VDDH. No keeper.
     - Rows stress and stress_mismatch (worst 1.881 V at ff_rchigh, 1.882 V at three sigma), mid_rail and mid_rail_mismatch (0.491 to 0.494).
   * - 2
     - At ss and 0 C the diode string needs about 0.1 s to move a tap, so a small ladder leaves VMID at 0.43 of VDDH 100 us after the ramp.
     - serious
     - The ladder (C, 2C, 2C, C) holds 20.6 pF a half and sets the taps. The string sets only the DC point.
     - Rows mid_rail and mid_rail_mismatch, 0.491 to 0.494 at every corner, and bias_mid_rail on the extracted bias (0.490 at ss_rclow). A unit test holds each tap at ten times the gate that it drives (L1).
   * - 3
     - At ss the rail passes 5.35 V about 0.7 ns into a 2 kV discharge unless the clamp conducts, and the P stack only starts at three thresholds.
     - serious
     - P1, P2 and P3 sized for the first nanosecond (200, 2000, 1200 um), and 0.6 pF from VDDH to DRV (R3). The HBM bench steps at 10 ps.
     - Rows hbm_peak_typ (4.27 V) and hbm_peak (4.52 V at ss, 85 C). The bench prints the time to DRV = 1 V, 0.74 to 1.35 ns.
   * - 4
     - At ff_rchigh the detector's RC is 1.36 times nominal and the ramp's lag brings P1 close to its threshold.
     - serious
     - RC 0.29 us nominal and a 101 kOhm bleeder (R2). P1 at L = 0.25 um, where it leaks about 1000 times less than at 0.15 um.
     - Row wake_clamp_current, 7.0 uA at ff_rchigh.
   * - 5
     - After the 7 V step the driver re-arms and the clamp slews off over several microseconds, so a short run clips the on-time and would pass a clamp that never turns off.
     - serious
     - The step runs to 30 us. The on-time fails with a named cause when the current never reaches 20 mA or never falls below 10%.
     - Row step_on_time, 1.39 to 4.47 us. Unit tests of the on-time measurement on records that never fall and never rise.
   * - 6
     - A fast power-down leaves VRC up while VDDH falls, so P1's gate holds the whole drop.
     - serious
     - A 20 x 20 um p+/n-well diode from VRC to VDDH. The wake bench ends with a 0.1 us power-down.
     - The project's row wake_down_stress, 1.831 V at ss_rclow.
   * - 7
     - The stack's inner nodes track the ramp worst at ss and 0 C, which no corner paired with 3.6 V.
     - serious
     - ss_rclow runs at 3.6 V. 101 kOhm from VX to VMID holds VX to the mid-rail through the ramp (R4).
     - Rows stress, stress_mismatch and wake_clamp_current at ss_rclow (1.837 V, 5.4 uA). The crossings are the locked configuration gomrail_crossings (R1).
   * - 8
     - Extracted finger arrays make each run minutes long, so CI could pass its time.
     - serious
     - Mismatch rows take 10 samples, and the extracted fingers are merged (R6).
     - The whole ``.ci/run`` in a fresh clone, timed (README).
   * - 9
     - A stress parser that matches no device reports 0 V, and an HBM run stopped by a time-step error reports a low peak.
     - minor
     - The stress measurement fails when it measures fewer devices than the netlist holds. The HBM deck measures the pad at 199.9 ns and computes a figure from it, so a run cut short gives no figures (tried once with the run cut to 150 ns). The on-time fails on a record that ends early.
     - Unit tests with a missing net, a netlist with no MOS and truncated records.
   * - 10
     - The plan stated no area.
     - minor
     - The area comes from the drawn cells. MIM cannot lie over the arrays (capm.10), so the ladder sits beside them, stacked two high.
     - signoff's area figures: the macro 85,999 um2 (5.7 times the kit clamp's 15,000 um2), gomrail_bias 64,936, gomrail_clamp 5,186, gomrail_driver 5,224 and gomrail_detect 4,676 um2, in the datasheet.
   * - 11
     - During a discharge ML's gate and P1's gate take most of the rail.
     - minor
     - The gate-voltage limiter (F2).
     - The HBM bench prints both, and the project's row hbm_gate_stress holds every gate oxide (F2).
   * - B1
     - Only the leaf cells are drawn and checked, so a swap of V13 and V23 in the macro's wiring would pass every leaf check.
     - serious
     - The macro is drawn as one top cell (layout/gomrail.tcl) with its own configuration of kind analog, gomrail_macro.
     - gomrail_macro: DRC clean, 239 devices and 2 ports match against the macro's netlist, and macro_hbm_peak 4.30 V at ff_rchigh on the whole extracted macro.
   * - B2
     - The tester's 7.5 uH cuts a 2 kV discharge to 1.22 A, while the limit is set at 1.3 A.
     - serious
     - The HBM bench charges to 1.07 times the named voltage and prints the peak current.
     - The project's row hbm_drive, peak current at least 0.65 A per kV: 1.303 A at every corner.
   * - B3
     - An on-time taken at the last 10% crossing passes a clamp that drops out and fires again.
     - serious
     - The on-time ends at the first downward crossing after the current first passes 10% of its peak.
     - A unit test with a record that drops out at 0.3 us and fires again, and the loop's stability rows tlp_ringing and tlp_ringing_fast_edge (T1).
   * - R1
     - The driver's inner nodes had no DC path, so leakage ratios set them: at ss, 3.0 V, 85 C N1 sat at 0.78 V and P1's gate-drain voltage was 2.22 V, and at sf, 3.6 V, 85 C P1 held 2.34 V drain-source.
     - blocking
     - 101 kOhm from N1 to V23 and from N2 to V13.
     - The locked configuration gomrail_crossings: crossing_stress 1.875 V at sf_hot, every row met. Wake and leak at fs, 3.6 V, 0 C and at tt, 3.0 and 3.6 V, 0 and 85 C, outside CI on the netlists of this revision (design notes), worst 1.852 V.
   * - R2
     - At ff_rchigh a 5 us ramp fired the clamp (351 mA, 2.52 V on a device), so the 10 us rows held with only 1.3 times margin in ramp time.
     - serious
     - Detector RC halved to 0.29 us and the bleeder to 101 kOhm.
     - The project's rows ramp5_stress (1.946 V) and ramp5_clamp_current (15 uA) at every corner, and step_on_time (1.39 us at ss_rclow). A ramp sweep outside CI and the model's ramp sweep give the shortest ramp each corner tolerates, 1 us or less to 4 us (design notes).
   * - R3
     - The HBM peak was a spike at 0.75 ns before ML conducted, 5.84 V at ss_rclow, 0 C, which left 0.16 V for the drawn nets.
     - serious
     - 0.6 pF MIM from VDDH to DRV, so ML conducts with the rail's first edge. The wire loads left the cells once drawn.
     - Rows hbm_peak (4.52 V) and hbm_peak_stretch (5 V, met at every corner), and the HBM rows of the clamp (4.27 V), the driver (4.26 V) and the macro (4.30 V). The bench prints DRV's 1 V time and the ML and P1 gate voltages.
   * - R4
     - Extraction carries no ideal element, no p-well to deep n-well junction and no deep n-well diode, so the 0.6 pF MIM that balanced VX through the ramp lost its partner (with the junction restored ML held 1.983 V at ss_rclow). Magic also writes the detector diode without ``rs_int=0``, and the extracted detector's step run stalled.
     - blocking
     - 101 kOhm from VX to VMID in place of the MIM, and the wake bench can put the 0.8 pF junction back (pwell). ``make pex`` writes the merged netlist with ``rs_int=0`` restored, and the configurations simulate it through ``extracted``. The wire loads left the drawn cells.
     - The rows ramp5_stress and ramp5_clamp_current at pwell = 0 and 0.8 pF, and detect_on_time on the extracted detector (1.38 us at ss_rclow). A unit test of the merge adds ``rs_int=0`` once and keeps a given value. The junction's leakage stays on the pending list.
   * - R5
     - The RC-swap fault patched only the schematic, so once the detector was drawn its extraction still held the right circuit.
     - serious
     - The fault patches the schematic and the layout script together and rebuilds the extracted netlists (``build = "make pex"``). A layout fault, the clamp without its deep n-well, is planted beside it.
     - The faults check of gomrail (the RC swap fails standby_typ at 17.2 uA at tt, since the 4.4 pF coupling now turns ML on without the detector, and half of ML fails tlp_clamp_v at 7.23 V at ff and model_hbm_peak at 5.55 V) and of gomrail_clamp (lvs fails, VX joins VSS).
   * - R6
     - The clamp and driver hold 1,880 fingers, and finger by finger the extracted rows would need about 265 CPU minutes.
     - serious
     - ``make pex`` merges parallel fingers into devices of at most 10 fingers (R8), which keeps every capacitor of the extraction. One HBM run of the extracted driver fell from 88 s to 5 s with the same peak.
     - The whole ``.ci/run`` in a fresh clone, timed (README).
   * - R7
     - The kit's rule capm.10 (no MIM straddling an edge of nwell, diff, tap, poly, li or met1) may be missing from the deck that signoff runs.
     - serious
     - Neither the KLayout deck nor Magic's rules that signoff runs code capm.10. ``make capm`` refuses any of those layers under a MIM, which is stricter than the rule.
     - ``make capm`` in CI, on every MIM of the detector, the driver, the bias and the macro, and its unit tests. The tool's gap stands on the pending list.
   * - R8
     - An instance of 600 fingers puts all of MU's impact-ionisation current through one body resistance, which lowered its threshold from 0.71 to 0.39 V at the HBM peak and the peak rail voltage by 0.22 V.
     - serious
     - MU and ML are written out as 60 devices of 10 fingers, and the merged extraction writes at most 10 fingers a device.
     - Extracted clamp at tt: 4.272 V merged against 4.275 V finger by finger (``signoff sim signoff/gomrail_clamp.toml hbm --corner tt`` with and without ``extracted``).
   * - L1
     - The ladder's 10.3 pF of series capacitance is most of the rail's capacitance in the first nanosecond, so a smaller ladder was estimated to raise the tt HBM peak near 6.6 V, while the full ladder is six times the kit clamp's footprint.
     - serious
     - The ladder sized by its taps' gate loads (ten times each gate) against the HBM peak at ss_rclow and 0 C, the time to DRV = 1 V and the 5 us ramp rows: 16 stacked pairs of each kind (96 units, 9.7 pF), cap_mim_m3_2 over cap_mim_m3_1.
     - Half the ladder gave 4.241 V and the chosen one 4.262 V at ss_rclow, 0 C, with the bias as its schematic (design notes). On this run hbm_peak 4.52 V, ramp5_stress 1.946 V, bias_mid_rail 0.490, and a unit test of the ten-to-one rule that fails with one pair fewer.
   * - T1
     - The loop from the rail through the detector, the driver and ML back to the rail had no stability run, so a ringing clamp would pass every peak row.
     - serious
     - The tlp bench: ten 100 ns pulses, 0.1 to 2.6 A, 10 ns and 1 ns rises, the ripple over 70 to 90% of each pulse held by rows of the project's own.
     - Rows tlp_ringing (0.83 mV at ff) and tlp_ringing_fast_edge (0.75 mV at ff), at most 20 mV at every corner.
   * - M1
     - The model's clamp is a DC table scaled onto stepped TLP points, in which the ladder taps carry charge from earlier pulses, so its current at a given voltage may be off at the top levels.
     - minor
     - The gate dynamics are fitted to a fresh single 1 ns pulse at 1.3 A, and the agreement row judges the whole solve at 2 kV.
     - Row model_agreement, 1.84 to 2.60% at every corner. The model bench's 4 kV runs agree within 1.01 to 2.56%.
   * - M2
     - The model has no snapback and no self-heating, because the kit has neither, so above about 5 kV at ff its rail passes the top of its table.
     - minor
     - The sweep reports a rail over 15 V as not held instead of extrapolating, and the datasheet says so.
     - ``python3 -m gomrail.model sweep --kv 1:8:0.5`` in ``make datasheet``. No transistor run above 4 kV bounds the model there.
   * - M3
     - The model's ramp immunity takes the device voltage from a line through two transistor ramps (10 and 5 us) instead of modelling it, and leaves out every voltage pair but MU's and ML's drain-source, the P stack, the power-down and mismatch.
     - minor
     - The transistor rows stay the judge of ramp stress (stress, ramp5_stress, wake_down_stress), and the model's shortest ramp is quoted beside the transistor sweep.
     - The model's shortest ramps (1.0 to 3.98 us) against a transistor sweep of 1, 2, 3 and 4 us on the same netlists (1 us or less to 4 us), in the design notes. They agree at every corner within the sweep's 1 us steps.
   * - M4
     - The standby model fits four temperatures at the corner's own supply, so it does not follow the supply, and a fit law with free exponent and activation energy can hide a wrong point.
     - minor
     - The fit's error is printed by the model bench, and the datasheet plots the transistor points with the fitted curve.
     - The model bench's leak_fit_error_pct, 0.7 to 4.5% across the corners, and rows standby_typ (3.09 nA) and standby_hot (0.223 uA) on the transistors.
   * - F1
     - A 2 kV HBM into the rail held at 3.3 V through 10 Ohm and 10 nH peaked at 6.23 V at tt and 6.74 V at ss_rclow, 0 C, in the turn-on spike, because VRC starts at the rail and P1 sees only the excursion above it. MU's gate-drain voltage reached 3.31 V in that spike.
     - serious
     - 4.4 pF from VDDH to DRV (a 17 x 17 um MIM and a stacked 30 x 30 um pair) starts ML with the rail's edge whatever VRC holds, and the bleeder (now 12.6 kOhm) keeps the coupling from lifting DRV on a fast ramp. The clamp still slewed off while the tester delivered a few hundred mA, which the retriggered hold answers (H1).
     - The project's rows powered_hbm_peak (at most 6 V) and powered_gate_stress (at most 3.0 V) on the hbm bench with powered = 1, 10 Ohm and 1 kOhm, every corner at 0 and 85 C, over 1 us (H1): 5.61 V and 2.80 V, both at ss_rclow, 0 C with 1 kOhm.
   * - F2
     - During the 2 kV HBM ML's gate reached 3.15 to 3.87 V and P1's source-gate 2.77 to 3.21 V, and at 4 kV ML's gate 5.7 to 7.7 V.
     - serious
     - A pfet of 80 um from DRV to VSS with its gate on V13 holds DRV at one threshold above VDDH/3, and two diode-connected pfets of 20 um from VDDH to VRC hold P1's source-gate voltage. Both are off at DC and through the ramp.
     - The project's row hbm_gate_stress, at most 3.0 V at every corner at 0 and 85 C, measured over every MOS of the simulated netlist (``gomrail.oxide``, with unit tests): 2.49 V at ss, 85 C (ML's gate). The model bench prints the same figure at 4 kV at each corner (transistor_gate_stress_4kv_v).
   * - F3
     - The half-ML fault moved no figure of the model, only the TLP row.
     - minor
     - The model's own 2 kV peak is held to the pad budget by the project's row model_hbm_peak, and the half-ML fault is planted against it as well as against tlp_clamp_v.
     - The faults check of gomrail: half_ml_model fails model_hbm_peak. The same slip was also planted against tlp_clamp_v until H5.
   * - F4
     - The shortest supply ramp tolerated is 4 us at ff_rchigh, against 2 us at tt and 1 us at ss_rclow.
     - minor
     - None at first. The hold, the 12.6 kOhm bleeder and the 81 kOhm detector later brought the shortest ramp to 2 us at every corner (H4).
     - The project's rows ramp5_stress (1.864 V at ff_rchigh), ramp5_clamp_current (17 uA at ff_rchigh), ramp2_stress and ramp2_clamp_current (H4).
   * - G1
     - A limiter that lifts the rail's 2 kV peak towards 5 V leaves the I/O pad's up diode no room under 6 V.
     - serious
     - MU grows from 3000 to 4000 um to win back the drive that the limited ML gate takes from it. ML later grew to 3600 um for the DC stress margin (H2, H9).
     - The project's row hbm_peak_pad_budget, at most 4.6 V at every corner at 0 and 85 C: 4.26 V at ss_rclow, 85 C. tlp_clamp_v: 4.30 V at ss_rclow. The pad bench's PS path, with DUP drawn and extracted: 5.56 V at ss_rclow, 85 C (row pad_ps_peak, run on revision 05956e5).
   * - G2
     - DDN sized for NS alone leaves ND at about 6.9 V at ss, 85 C, and the substrate's sheet resistance is several times the n-well's.
     - serious
     - DDN is sized for ND: 52 stripes of 0.45 x 58 um, 0.395 Ohm by the estimate from its drawn stripes, against DUP's 27 stripes and 0.276 Ohm. The design notes give the stripe table, DDN first.
     - Rows pad_nd_peak (5.67 V at ss_rclow, 85 C) and pad_ns_peak (1.53 V), run on revision 05956e5.
   * - G5
     - A pad at 3.6 V on a rail at 3.0 V forward-biases DUP.
     - minor
     - The datasheet limits the pad to VDDH + 0.3 V and gives the current there. At 85 C even that 0.3 V draws 3.65 uA through DUP, so the 10 nA row stays open with three recorded sizes (design notes).
     - Rows pad_leak (3.0 nA at most at 0 V and at VDDH) and pad_leak_above_rail (3,648 nA, pending), run on revision 05956e5.
   * - P1
     - The plan takes the kit's diode cards to carry about 600 / area and 981 / area Ohm of series resistance. In ngspice they divide rs_int, given in picoohms, by the area in um2.
     - serious
     - The pad's diodes are written with rs_int=0, and their on-resistance is estimated from the drawn stripes and placed in the bench as two stated resistors, r_dup and r_ddn, which ``make pex`` writes from the layout script.
     - Operating points of the cards at 1.3 A (design notes), and the card rows pad_ps_peak_card to pad_nd_peak_card beside the estimate's.
   * - P2
     - ngspice 45 steps a junction's sidewall charge at fcs x php, where it uses the bottom junction's F1. Every discharge that forward-biases the pw2nd card stops there.
     - serious
     - The pad bench sets DDN's cjsw to 0 in its HBM runs (0.22 pF at 0 V), and keeps it in the capacitance run (failure log).
     - Every NS and ND run of the pad bench finishes. The rows pad_ns_peak and pad_nd_peak, and the planted fault pad_ddn_quarter (NS at 2.79 V).
   * - L2
     - MU at 4000 um puts 5.0 pF of gate on VMID, which the ladder's 38.8 pF holds only 7.8 times, against the ten-to-one rule that sized it.
     - minor
     - None in this revision. The rows judge the ladder, and the next sizing of the ladder follows its rows rather than the rule.
     - Rows mid_rail (0.503 to 0.521), mid_rail_mismatch, stress and the HBM rows. The unit test of the rule, with the gate loads read from the cells, stays in as a listed miss, and signoff/pending lists it.
   * - G3
     - MOS capacitors under the MIM ladder to reach a 30,000 um2 macro, with the inner branches at VDDH/6.
     - serious
     - The ladder was sized by its rows on 16, 4 and 3 pairs, and a trim from VMID to VSS was swept (design notes). The 2 us ramp needs about 14 pairs, because VMID overshoots through the ramp and the hold's lower nfet takes it, so the ladder keeps 16 pairs. MOS capacitors were not tried, because capacitance of any kind does not hold VMID at the rail's DC level.
     - The ladder tables of the design notes, revisions 56f2032 and dcb3ce5; the row macro_area, pending with three records.
   * - G4
     - A long MOS capacitor under a MIM charges in nanoseconds, which the kit's cards hide.
     - serious
     - No MOS capacitor was drawn, so the ladder is MIM alone.
     - None needed while the ladder holds no MOS capacitor.
   * - H1
     - 2 kV into the rail held at 3.3 V through 1 kOhm and 10 nH, a supply that cannot sink. The clamp runs in its slew mode from the start, and the rail reached 6.40 V at tt and 7.62 V at ss_rclow, 0 C within 1 us, with MU's gate-drain at 3.62 V.
     - serious
     - The retriggered hold in the driver: once DRV rises, a two-high nfet pull-down on the detector's resistor midpoint resets the detector, so P1 sees the whole rail until the hold's gate decays (3.1 us).
     - The project's rows powered_hbm_peak and powered_gate_stress at 10 Ohm and 1 kOhm, every corner at 0 and 85 C over 1 us: 5.61 V and 2.80 V (ss_rclow, 0 C, 1 kOhm, the upper hold device's gate-bulk in the spike). The row powered_release, the rail current under 10 uA within 5 us with 10 Ohm: 4.18 us at worst (ss, 85 C). The planted fault hold_bleeder_open fails it.
   * - H2
     - DC stress at ss_rclow: MU at 4000 um leaks more than ML at 3000 um, so ML held 1.948 V, 1.956 V at three sigma and 1.962 V at sf.
     - serious
     - ML grows to 3600 um (a fourth row of 180 fingers), which balances the leakage (H9).
     - The project's 1.90 V rows stress_margin, ramp5_stress_margin, stress_margin_mismatch and crossing_stress_margin: 1.852 V at DC (ff), 1.864 V through the 5 us ramp (ff_rchigh), 1.859 V at sf.
   * - H3
     - An unclassified kit instance (a varactor, an ESD fet) was dropped from the oxide and stress measurements without a word.
     - serious
     - Both measurements fail on any kit instance that is neither a measured MOS nor a known passive, and name it.
     - Unit tests of ``gomrail.netlist``, ``gomrail.stress`` and ``gomrail.oxide``: a netlist with an unknown kit device fails, one with a device of each kind that the cells use gives the known worst voltage.
   * - H4
     - Supply ramps shorter than the specification's: a 2 us ramp fired the clamp at ff_rchigh (96 mA), and a hot plug in 100 ns fired it for 0.54 us at 0.84 A.
     - minor
     - The detector's RC is cut to 81 kOhm once the hold carries the 7 V step. The hot plug's duration and charge are printed and the datasheet states the fastest supported supply edge.
     - The project's rows ramp2_clamp_current and ramp2_stress (2 us to 3.6 V, every corner): 0.070 mA and 1.939 V at ff_rchigh. The hotplug bench, run by ``make datasheet``.
   * - H5
     - The half-ML slip was planted twice.
     - minor
     - half_ml_tlp is dropped.
     - The faults check of gomrail.
   * - H6
     - Stale comments and notes: the bleeder's segments, the limiter's 20 mA, the powered peak read at 200 ns and the claim that the powered row bounds any supply, the F1 and F2 rows.
     - minor
     - Corrected from the runs.
     - Reading of cells/gomrail_driver.spice, the design notes and this table.
   * - H7
     - The hold's pull-down with its inner node floating, or its upper gate on V13 or V23, overstresses a device at DC, through the ramp or after the power-down.
     - blocking
     - Upper gate on VMID, inner node tied to VMID through 101 kOhm, lower gate caught by a diode from VSS. The pull-down sits on the detector's resistor midpoint, because on VRC its upper device held 2.08 V in the power-down (failure log).
     - The rows stress, stress_margin, ramp5_stress and wake_down_stress over every MOS: 1.873 V at most over the power-down (ff_rchigh).
   * - H8
     - A hold gate coupled from DRV alone is a high-pass copy of DRV and lets go as DRV sags.
     - blocking
     - The plan's one-way feed was built and failed: on a powered rail DRV rises only to 1.31 V at ff and 0 C, and the feed diode's 0.6 to 0.75 V left HG under threshold (failure log). HG follows DRV through 3.8 pF with an 808 kOhm bleeder, so it decays over 3.1 us. Once the pull-down acts, P1 holds DRV up, so DRV does not sag while the hold is needed.
     - Rows powered_hbm_peak at 1 kOhm (H1), step_on_time (1.24 us at ss_rclow with the shorter RC), noise_drv and noise_rail_current (0.374 V and 3.76 uA at worst).
   * - H9
     - The VX resistor does not set the DC stress. The leakage ratio of MU and ML does.
     - serious
     - ML at 3600 um against MU at 4000 um. A fast ramp then leaves VX further behind VMID, because DRV lifts ML, so the bleeder is cut to 12.6 kOhm (failure log).
     - The 1.90 V rows (H2) and hbm_peak_pad_budget (4.26 V).
   * - H10
     - A hot plug that fires the clamp is held by the hold, with MU at about 3.3 V drain-source for microseconds.
     - serious
     - None in the circuit: the hold cannot tell a hot plug from a discharge. The hot plug's duration, charge and MU's drain-source voltage are printed, and the datasheet states 2 us as the fastest supported supply edge.
     - The hotplug bench at every corner (``make datasheet``): 2.5 to 4.8 us, 1.4 to 2.5 uC, MU at 2.99 to 3.20 V.
   * - H11
     - 1 us and 5 us powered runs at a 10 ps step would cost about ten times today's powered rows.
     - serious
     - The powered runs let ngspice choose its own step, at most 1 ns, which follows the turn-on by truncation error alone. It was checked once against a 10 ps run at ss_rclow, 0 C (within 0.02% on the peak and the gate stress).
     - CI wall and CPU time in the README.
   * - S1
     - Supply ripple pumps VMID down, overstressing MU; a 2 ns HBM rise lifts powered peaks above 6 V.
     - serious
     - None. The documents exclude ripple from the device rating and rate powered HBM for the 7.5 uH tester.
     - No bench.
