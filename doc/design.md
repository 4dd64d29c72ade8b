# Gomrail design notes

Gomrail clamps VDDH to VSS with two 3000 um nfet_01v8 in series. MU has its gate on the mid-rail VMID and its body in an isolated p-well on the inner node VX, and ML is driven from DRV. In standby VRC equals VDDH, P1 is off, the bleeder holds DRV at 0 V and VX settles near VMID, where MU and ML leak alike. A fast rail edge leaves VRC behind, the three-high P stack charges DRV, and both devices conduct. The ladder carries V13, VMID and V23 with the rail on every edge, so no device sees more than its share.

The figures in these notes are from `signoff run signoff/gomrail.toml` on the schematic of this revision, unless a section names another run. The device figures that the budgets rest on come last.

## HBM discharge

The peak rail voltage is set by the turn-on, not by the 1.3 A current peak. The tester's 7.5 uH holds the current to a ramp of 0.29 A/ns, which charges about 15 pF on VDDH at several V/ns until ML conducts. At tt the rail peaks at 5.49 V near 0.7 ns and is only 4.1 V at the current peak (18 ns). We therefore sized the driver for the first nanosecond:

| Corner | Peak rail (V) | DRV = 1 V (ns) | ML Vgs max (V) | P1 Vsg max (V) |
|---|---|---|---|---|
| tt, 27 C | 5.49 | 0.78 | 3.41 | 4.54 |
| ss, 0 C | 5.75 | 0.82 | 3.38 | 4.83 |
| ss_rclow, 0 C | 5.84 | 0.75 | 3.37 | 4.74 |
| ff, 85 C | 5.03 | 0.74 | 3.64 | 4.09 |
| ff_rchigh, 85 C | 4.94 | 0.80 | 3.66 | 4.16 |

- P2 has only VDDH/3 of gate drive, so it is the widest device of the stack (2000 um). P3 is 1200 um and P1 200 um.
- The budget of DRV at 1 V by 0.7 ns is missed by 0.04 to 0.14 ns, and the rail still stays under 6 V at every corner. The stretch row (5 V) is met only at ff_rchigh, 85 C.
- ML's gate and P1's gate-source take 3.4 to 4.8 V during the discharge. No row covers this, and the gate-voltage limiter of a later revision must hold DRV and P1's gate.
- The bench charges 100 pF to 1.07 times the named voltage, which gives a 1.303 A peak at 2 kV at every corner.

## Standby current

| Corner | Rail current |
|---|---|
| tt, 27 C, 3.3 V | 3.0 nA |
| ss, 0 C, 3.0 V | 0.13 nA |
| ss_rclow, 0 C, 3.6 V | 0.19 nA |
| ff, 85 C, 3.6 V | 0.222 uA |
| ff_rchigh, 85 C, 3.6 V | 0.222 uA |

The hot figure is a tenth of the plan's 1 to 2 uA estimate for the clamp stack alone, and well inside the 2 uA stretch row. The ss, ff_rchigh and ss_rclow figures come from `signoff sim signoff/gomrail.toml leak --corner tt,ss,ff,ff_rchigh,ss_rclow`.

## Device voltages at DC and during wake-up

The stress measurement reads every MOS of the simulated netlist and reports the largest of its gate-source, gate-drain, gate-bulk and drain-source voltages.

| Corner | DC and ramp (V) | Device | Power-down (V) | Device |
|---|---|---|---|---|
| tt | 1.688 | ML drain-source | 1.725 | P1 gate-drain |
| ss | 1.558 | ML drain-source | 1.645 | P1 gate-drain |
| ff | 1.836 | MU drain-source | 1.802 | MU gate-drain |
| ff_rchigh | 1.844 | MU drain-source | 1.803 | ML drain-source |
| ss_rclow | 1.831 | ML drain-source | 1.869 | P1 gate-drain |

- The clamp stack sets the worst case at DC and during the ramp. VX follows VMID through the ramp by coupling alone, and a 0.6 pF capacitor from VDDH to VX balances the junction capacitances on either side. Without it VX lagged 0.12 V and MU reached 1.92 V at ss_rclow.
- In the P stack, P1's drain-source voltage is about VDDH/3 because all three devices share L = 0.25 um and their leakage balances N1 near V23.
- Over the 0.1 us power-down VRC falls through a 20 x 20 um diode, and P1's gate-drain voltage stays under 1.87 V.
- Three sigma over ten mismatch samples adds about 1 mV to the worst figure, because every device that sets it is large.

## Mid-rail

The ladder holds VMID at 0.498 to 0.501 of VDDH 100 us after the ramp at every corner. The diode string (4/4 um pfets) carries 0.1 nA at tt and sets only the DC point.

## Detector and on-time

RC is 202 kOhm times 2.9 pF, 0.59 us nominal. The lag on the 10 us ramp leaves P1 far below its threshold at every corner, and the ramp draws at most 6.7 uA (ff_rchigh). After the 7 V step the rail current stays above 10% of its peak (about 100 mA) for 3.09 us at ss_rclow and up to 10.4 us at ff_rchigh, as the driver keeps re-arming while the rail rises. Past its peak the current never rises by more than 0.43 mA from one time point to the next (read from the step records of that run), so no drop-out or oscillation shows.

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
