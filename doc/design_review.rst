Gomrail design review
=====================

The plan was reviewed before design work by reading it against the specification and the kit's model parameters. A second reading added three cases (B1 to B3). Every figure in the last column is from ``signoff run signoff/gomrail.toml`` on the schematic of this revision, unless it names another run.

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
     - Rows stress and stress_mismatch (worst 1.846 V at ff_rchigh), mid_rail and mid_rail_mismatch. VX settles at 1.798 V against VMID 1.798 V at ff.
   * - 2
     - At ss and 0 C the diode string needs about 0.1 s to move a tap, so a small ladder leaves VMID at 0.43 of VDDH 100 us after the ramp.
     - serious
     - The ladder (C, 2C, 2C, C) holds 20.6 pF a half and sets the taps. The string sets only the DC point.
     - Rows mid_rail and mid_rail_mismatch, 0.498 to 0.501 at every corner. A unit test holds each half at 20 pF or more.
   * - 3
     - At ss the rail passes 5.35 V about 0.7 ns into a 2 kV discharge unless the clamp conducts, and the P stack only starts at three thresholds.
     - serious
     - P1, P2 and P3 sized for the first nanosecond (200, 2000, 1200 um). The HBM bench steps at 10 ps.
     - Rows hbm_peak_typ (5.49 V) and hbm_peak (5.84 V at ss_rclow, 0 C). The bench prints the time to DRV = 1 V, 0.74 to 0.84 ns.
   * - 4
     - At ff_rchigh the detector's RC is 1.36 times nominal and the ramp's lag brings P1 close to its threshold.
     - serious
     - RC 0.59 us nominal and a 202 kOhm bleeder. P1 at L = 0.25 um, where it leaks about 1000 times less than at 0.15 um.
     - Row wake_clamp_current, 6.7 uA at ff_rchigh.
   * - 5
     - After the 7 V step the driver re-arms and the clamp slews off over several microseconds, so a short run clips the on-time and would pass a clamp that never turns off.
     - serious
     - The step runs to 30 us. The on-time fails with a named cause when the current never reaches 20 mA or never falls below 10%.
     - Row step_on_time, 3.09 to 10.4 us. Unit tests of the on-time measurement on records that never fall and never rise.
   * - 6
     - A fast power-down leaves VRC up while VDDH falls, so P1's gate holds the whole drop.
     - serious
     - A 20 x 20 um p+/n-well diode from VRC to VDDH. The wake bench ends with a 0.1 us power-down.
     - The project's row wake_down_stress, 1.869 V at ss_rclow.
   * - 7
     - The stack's inner nodes track the ramp worst at ss and 0 C, which no corner paired with 3.6 V.
     - serious
     - ss_rclow runs at 3.6 V. A 0.6 pF capacitor from VDDH to VX balances VX's coupling.
     - Rows stress, stress_mismatch and wake_clamp_current at ss_rclow (1.831 V, 5.0 uA). The crossings outside CI are not run yet and are on the pending list.
   * - 8
     - Extracted finger arrays make each run minutes long, so CI could pass its time.
     - serious
     - Mismatch rows take 10 samples. The first extraction will be timed.
     - Not covered yet: nothing is drawn. The clamp core's layout and extraction are on the pending list.
   * - 9
     - A stress parser that matches no device reports 0 V, and an HBM run stopped by a time-step error reports a low peak.
     - minor
     - The stress measurement fails when it measures fewer devices than the netlist holds. The HBM deck measures the pad at 199.9 ns and computes a figure from it, so a run cut short gives no figures (tried once with the run cut to 150 ns). The on-time fails on a record that ends early.
     - Unit tests with a missing net, a netlist with no MOS and truncated records.
   * - 10
     - The plan stated no area.
     - minor
     - The area comes from the drawn cells.
     - Not covered yet: no cell is drawn and there is no datasheet.
   * - 11
     - During a discharge ML's gate and P1's gate take most of the rail.
     - minor
     - No change now. The later gate-voltage limiter must cover DRV and P1's gate.
     - The HBM bench prints both, up to 3.69 V on ML and 4.83 V on P1.
   * - B1
     - Only the leaf cells are drawn and checked, so a swap of V13 and V23 in the macro's wiring would pass every leaf check.
     - serious
     - The macro is to be drawn as the top cell with its own configuration of kind analog, and the extracted rows judged on it.
     - Not built yet: listed as layout/gomrail on the pending list.
   * - B2
     - The tester's 7.5 uH cuts a 2 kV discharge to 1.22 A, while the limit is set at 1.3 A.
     - serious
     - The HBM bench charges to 1.07 times the named voltage and prints the peak current.
     - The project's row hbm_drive, peak current at least 0.65 A per kV: 1.303 A at every corner.
   * - B3
     - An on-time taken at the last 10% crossing passes a clamp that drops out and fires again.
     - serious
     - The on-time ends at the first downward crossing after the current first passes 10% of its peak.
     - A unit test with a record that drops out at 0.3 us and fires again. No separate stability run exists for the rail, driver and ML loop, and that run is on the pending list.
