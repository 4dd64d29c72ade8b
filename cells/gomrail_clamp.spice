* Cascoded clamp: MU on the mid-rail over ML on DRV
.subckt gomrail_clamp VDDH VMID DRV VSS

* 3000 um each. MU, with its gate near VDDH/2, sets the voltage at the 1.3 A
* peak, where the pad reads about 4.1 V at tt.
* 600 fingers of 5 um, 0.29 um of diffusion on each side of a finger.
xmu VDDH VMID VX VX sky130_fd_pr__nfet_01v8 w=3000 l=0.15 nf=600 ad=870 as=870 pd=3348 ps=3348
xml VX DRV VSS VSS sky130_fd_pr__nfet_01v8 w=3000 l=0.15 nf=600 ad=870 as=870 pd=3348 ps=3348

* ISOLATED P-WELL
* MU's body is its own p-well on VX, over a deep n-well on VDDH, so MU and ML
* leak alike and VX settles near VMID. The p-well is 70 x 45 um and the deep
* n-well 76 x 51 um. Magic extracts neither junction, so LVS will compare the
* layout against this cell with the junction lines left out.
* The deep n-well to substrate junction is the kit's diode.
xddn VSS VDDH sky130_fd_pr__model__parasitic__diode_ps2dn area=3876 perim=254
* The kit's p-well to deep n-well diode has a 0.9 pOhm series resistance, which
* leaves VX's operating point unsolvable in ngspice, so that junction is its
* capacitance at 1.65 V of reverse bias (0.24 fF/um2 and 0.2 fF/um from the kit's
* card). Its leakage, under 0.1 nA at 85 C, is left out.
cpw VX VDDH 0.8p

* VX BALANCE
* While the rail ramps, VX moves only by coupling, because its leakage paths need
* milliseconds at ss and 0 C. MU's drain junction and the p-well give VX less
* capacitance to VDDH than ML's drain gives it to VSS, so VX lagged VMID by
* 0.12 V. 0.6 pF more to VDDH evens the two and keeps MU's drain-source voltage
* near VDDH/2 through the ramp.
xcbal VDDH VX sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* WIRE LOADS (estimates until drawn)
cwvx VX VSS 0.5p
cwdrv DRV VSS 0.2p
cwmid VMID VSS 0.1p

.ends gomrail_clamp
