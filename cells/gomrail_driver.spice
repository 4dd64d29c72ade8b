* Three-high pfet driver for ML's gate, with a bleeder that holds DRV low and a hold that resets the detector
.subckt gomrail_driver VDDH VRC NR1 V23 VMID V13 DRV VSS

* P STACK
* Each pfet sits in its own n-well tied to its source. Junctions count 0.29 um
* of diffusion on each side of a finger. All three are drawn at L = 0.25 um
* because at 0.15 um a pfet_01v8 leaks about 1000 times more at ff and 85 C.
* The stack must put 10 to 15 mA into ML's gate within 0.7 ns of a discharge.
* P1 has the whole rail as gate drive in a discharge, 200 um.
xp1 N1 VRC VDDH VDDH sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=40 ad=58 as=58 pd=223.2 ps=223.2
* P2 has only VDDH/3, so it is the widest, 2000 um.
xp2 N2 V23 N1 N1 sky130_fd_pr__pfet_01v8 w=2000 l=0.25 nf=400 ad=580 as=580 pd=2232 ps=2232
* P3 has two thirds of VDDH, 1200 um.
xp3 DRV V13 N2 N2 sky130_fd_pr__pfet_01v8 w=1200 l=0.25 nf=240 ad=348 as=348 pd=1339.2 ps=1339.2

* GATE COUPLING
* In a discharge the stack conducts only once VDDH passes three thresholds, too late
* for the rail's first nanosecond, and on a powered rail P1 sees only the rail's
* excursion above VRC. These MIMs (4.4 pF) lift DRV with the rail against ML's
* 6 pF gate, so ML already conducts through the turn-on spike.
xcb VDDH DRV sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* stacked pair, VDDH on met4 between them
xcc1 VDDH DRV sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 DRV VDDH sky130_fd_pr__cap_mim_m3_2 w=30 l=30

* GATE LIMITER
* DRV stops near V13 plus one pfet threshold, about 2.6 V at the 2 kV crest,
* so ML's oxide holds at most 3.0 V. The reference follows the rail through the
* ladder, and at DC and through the ramp the gate sits at V13 over a grounded
* DRV, so the device is off. 80 um sinks the stack's and the coupling MIMs'
* current at the crest with ML's gate under 2.5 V. Its n-well is on DRV.
xlim VSS V13 DRV DRV sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=4 ad=23.2 as=23.2 pd=82.32 ps=82.32

* BLEEDER
* Four 50.5 kOhm segments in parallel, 12.6 kOhm, hold DRV near 0 V against the
* stack's leakage at ff and 85 C and against the coupling MIMs' current on a
* fast ramp. At 25 kOhm DRV rose to 0.13 V in a 5 us ramp at ff_rchigh, and ML's
* current through MU left MU 1.92 V of drain-source voltage. They take only
* 0.2 mA of the driver's current at 2.6 V.
xrb1 DRV VSS VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrb2 DRV VSS VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrb3 DRV VSS VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrb4 DRV VSS VSS sky130_fd_pr__res_high_po w=0.35 l=53.5

* INNER NODE BIAS
* N1 and N2 have no DC path of their own through the off stack, so leakage ratios
* would set them. 101 kOhm to the gate of the device above pins each near its tap.
xrn1a N1 NN1A VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrn1b NN1A V23 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrn2a N2 NN2A VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrn2b NN2A V13 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5

* HOLD
* On a powered rail the detector's capacitor starts charged, so P1 sees only the
* rail's excursion and the clamp slews off while the tester still delivers
* current. Once DRV rises, HG turns on a pull-down on the detector's resistor
* midpoint NR1, which drains VRC through the lower 40 kOhm segment, so P1 sees
* the whole rail until HG decays.

* PULL-DOWN
* The upper gate sits on VMID, because V13 or V23 would put 2.4 V from gate to
* body at 3.6 V. Pulling NR1 rather than VRC halves what the upper device sees
* through the 0.1 us power-down, where VRC stands a diode drop above the falling
* rail (2.08 V on it when pulling VRC). The upper 40 kOhm segment limits the
* current, so P1's limiter holds its source-gate voltage near 2 V, and 8/0.25 um
* is ample.
xpdu NR1 VMID NH VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpdl NH HG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* NH has no DC path of its own through the off stack, so 101 kOhm ties it to VMID.
xrh1 NH NNH VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrh2 NNH VMID VSS sky130_fd_pr__res_high_po w=0.35 l=53.5

* HOLD GATE
* HG follows DRV through 3.8 pF and decays through 808 kOhm (3.1 us). A diode
* feed, which would hold DRV's peak, drops 0.6 to 0.75 V, and on a powered rail
* at ff and 0 C DRV rises to only 1.3 V, so such a gate never reached threshold
* and the rail climbed to 7.4 V. The coupling is AC, so a DRV held up by the
* clamp itself lets go after the decay. The reset diode, p+ on VSS in an n-well
* on HG, catches HG when DRV falls (to -1.9 V in a 0.1 us power-down).
* stacked pair, HG on met4 between them
xch1 HG DRV sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch2 DRV HG sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xdh VSS HG sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=40 rs_int=0
* 16 segments, 808 kOhm
xrg1 HG NG1 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrg2 NG1 NG2 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrg3 NG2 NG3 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrg4 NG3 NG4 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrg5 NG4 NG5 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrg6 NG5 NG6 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrg7 NG6 NG7 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrg8 NG7 NG8 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrg9 NG8 NG9 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrg10 NG9 NG10 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrg11 NG10 NG11 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrg12 NG11 NG12 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrg13 NG12 NG13 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrg14 NG13 NG14 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrg15 NG14 NG15 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrg16 NG15 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=53.5

.ends gomrail_driver
