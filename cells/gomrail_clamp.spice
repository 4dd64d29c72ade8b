* Cascoded clamp: MU on the mid-rail over ML on DRV
.subckt gomrail_clamp VDDH VMID DRV VSS

* MU 4000 um, ML 3600 um. MU, with its gate near VDDH/2, sets the voltage at the
* 1.3 A peak. The DRV limiter holds ML's gate near 2.6 V, which raises VX, so MU
* carries a fourth row to win the drive back.
* At DC the leakage ratio of MU to ML sets VX, and VMID follows it, because the
* diode string carries only about 20 pA at 0 C. At 4000 to 3000 ML held 1.95 V
* at ss_rclow. 3600 um (1.1 to 1) leaves 1.86 V at DC. A wider ML pulls VX down
* through a fast ramp, where DRV lifts it, and leaves MU the larger share.
* Fingers of 5 um, 0.29 um of diffusion on each side, written out as devices of
* 10 fingers and never multiplied with m. The kit's card has one body resistance
* an instance, so a large instance puts all its impact-ionisation current in one
* resistance and reads a low threshold at the HBM peak. Separate instances also
* draw their own mismatch, as the fingers do.

* MU
xmu1 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu2 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu3 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu4 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu5 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu6 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu7 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu8 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu9 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu10 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu11 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu12 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu13 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu14 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu15 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu16 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu17 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu18 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu19 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu20 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu21 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu22 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu23 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu24 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu25 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu26 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu27 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu28 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu29 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu30 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu31 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu32 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu33 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu34 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu35 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu36 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu37 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu38 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu39 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu40 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu41 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu42 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu43 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu44 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu45 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu46 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu47 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu48 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu49 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu50 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu51 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu52 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu53 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu54 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu55 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu56 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu57 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu58 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu59 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu60 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu61 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu62 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu63 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu64 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu65 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu66 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu67 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu68 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu69 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu70 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu71 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu72 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu73 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu74 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu75 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu76 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu77 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu78 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu79 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmu80 VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8

* ML
xml1 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml2 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml3 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml4 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml5 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml6 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml7 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml8 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml9 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml10 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml11 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml12 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml13 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml14 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml15 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml16 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml17 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml18 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml19 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml20 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml21 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml22 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml23 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml24 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml25 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml26 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml27 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml28 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml29 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml30 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml31 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml32 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml33 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml34 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml35 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml36 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml37 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml38 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml39 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml40 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml41 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml42 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml43 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml44 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml45 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml46 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml47 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml48 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml49 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml50 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml51 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml52 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml53 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml54 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml55 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml56 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml57 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml58 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml59 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml60 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml61 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml62 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml63 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml64 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml65 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml66 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml67 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml68 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml69 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml70 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml71 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xml72 VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8

* ISOLATED P-WELL
* MU's body is its own p-well on VX, over a deep n-well on VDDH, so MU and ML
* leak alike and VX settles near VMID. Neither the p-well to deep n-well junction
* (about 0.8 pF) nor the deep n-well to substrate junction has a device in the
* kit's extraction, so both are left out here too. The wake bench puts the
* 0.8 pF back (pwell=0.8p) to show that VX's balance does not rest on it.

* VX BALANCE
* While the rail ramps, VX moves only by coupling, because its leakage paths need
* milliseconds at ss and 0 C, and a MIM tuned to even that coupling depends on the
* p-well junction that extraction leaves out (0.6 pF gave ML 1.98 V at ss_rclow
* with the junction back). 101 kOhm from VX to VMID (two 53.5 um segments, as
* in the driver) ties VX to the mid-rail in 0.3 us whatever the junctions. The
* current through it is only MU's and ML's leakage mismatch (nA), so it does not
* set the DC point.
xrvx1 VX NVX VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrvx2 NVX VMID VSS sky130_fd_pr__res_high_po w=0.35 l=53.5

.ends gomrail_clamp
