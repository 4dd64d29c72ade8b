* Three-high pfet driver for ML's gate, with a bleeder that holds DRV low
.subckt gomrail_driver VDDH VRC V23 V13 DRV VSS

* P STACK
* Each pfet sits in its own n-well tied to its source. Junctions count 0.29 um
* of diffusion on each side of a finger.
* P1 only switches, with its gate on VRC and up to the whole rail across it in a
* discharge. 40 um keeps its leakage under the ramp's lag far below the bleeder's
* 1.5 uA per 0.3 V.
xp1 N1 VRC VDDH VDDH sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=40 ad=58 as=58 pd=223.2 ps=223.2
* P2 sees only VDDH/3 of gate drive in a discharge, so it is the widest, 400 um.
xp2 N2 V23 N1 N1 sky130_fd_pr__pfet_01v8 w=2000 l=0.25 nf=400 ad=580 as=580 pd=2232 ps=2232
* P3 sees two thirds of VDDH, 200 um.
xp3 DRV V13 N2 N2 sky130_fd_pr__pfet_01v8 w=1200 l=0.25 nf=240 ad=348 as=348 pd=1339.2 ps=1339.2

* BLEEDER
* 202 kOhm, as the detector's resistor.
xrb1 DRV NB1 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrb2 NB1 NB2 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrb3 NB2 NB3 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrb4 NB3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=53.5

* WIRE LOADS (estimates until drawn)
cwn1 N1 VSS 30f
cwn2 N2 VSS 30f
cwdrv DRV VSS 0.3p

.ends gomrail_driver
