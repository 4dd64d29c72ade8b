# Gomrail design notes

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
