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
