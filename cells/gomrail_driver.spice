* Three-high pfet driver for ML's gate, with a bleeder that holds DRV low
.subckt gomrail_driver VDDH VRC V23 V13 DRV VSS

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
* DRV, so the device is off. 80 um sinks the stack's current and the coupling
* MIMs' 20 mA at the crest within the 3.0 V target. Its n-well is on DRV.
xlim VSS V13 DRV DRV sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=4 ad=23.2 as=23.2 pd=82.32 ps=82.32

* BLEEDER
* Two 101 kOhm segments in parallel, 25 kOhm, hold DRV near 0 V against the
* stack's leakage at ff and 85 C and against the coupling MIMs' 3.2 uA in a 5 us
* ramp to 3.6 V, which must not lift DRV to ML's threshold. They take only
* 0.1 mA of the driver's current at 2.6 V.
xrb1 DRV VSS VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrb2 DRV VSS VSS sky130_fd_pr__res_high_po w=0.35 l=53.5

* INNER NODE BIAS
* N1 and N2 have no DC path of their own through the off stack, so leakage ratios
* would set them. 101 kOhm to the gate of the device above pins each near its tap.
xrn1a N1 NN1A VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrn1b NN1A V23 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrn2a N2 NN2A VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrn2b NN2A V13 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5

.ends gomrail_driver
