* Mid-rail bias: diode string for the DC point, MIM ladder for every edge
.subckt gomrail_bias VDDH V23 VMID V13 VSS

* DIODE STRING
* Each pfet sits in its own n-well tied to its source. W=4 L=4 keeps the string
* near 0.1 nA at tt and a few nA at ff 85 C, and the 16 um2 gate matches the taps
* to a few mV. The n-well to substrate junctions have no kit model and are not simulated.
xd6 VDDH N56 N56 VDDH sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5 N56 V23 V23 N56 sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 V23 VMID VMID V23 sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 VMID V13 V13 VMID sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 V13 N12 N12 V13 sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1 N12 VSS VSS N12 sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MIM LADDER
* The ladder sets the taps during a ramp or a discharge, because at ss and 0 C
* the string needs milliseconds to move a tap. Each tap must see ten times the
* gate that it drives, as its capacitance to both rails through the ladder, with
* Cox = 8.3 fF/um2: P2's 500 um2 on V23 (4.2 pF against 43.7 pF) and P3's 312 um2
* with the DRV limiter on V13 (2.6 pF against 43.7 pF). VMID holds only 7.8 times
* MU's 600 um2 (5.0 pF against 38.8 pF) since MU grew to 4000 um, and the rows
* (mid-rail, stress and HBM) are met with the ladder as it is.
* LADDER (typed out by cells/ladder.py, do not edit by hand)
* V13 to VSS: 16 units, 29.1 pF
* VMID to V13: 32 units, 58.2 pF
* V23 to VMID: 32 units, 58.2 pF
* VDDH to V23: 16 units, 29.1 pF
* low stacks: VSS on met3, V13 on met4, VMID on met5
xclow1_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow1_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xclow2_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow2_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xclow3_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow3_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xclow4_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow4_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xclow5_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow5_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xclow6_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow6_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xclow7_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow7_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xclow8_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow8_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xclow9_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow9_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xclow10_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow10_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xclow11_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow11_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xclow12_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow12_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xclow13_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow13_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xclow14_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow14_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xclow15_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow15_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xclow16_lower V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow16_upper VMID V13 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
* middle stacks: V13 on met3, VMID on met4, V23 on met5
xcmiddle1_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle1_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmiddle2_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle2_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmiddle3_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle3_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmiddle4_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle4_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmiddle5_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle5_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmiddle6_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle6_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmiddle7_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle7_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmiddle8_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle8_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmiddle9_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle9_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmiddle10_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle10_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmiddle11_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle11_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmiddle12_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle12_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmiddle13_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle13_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmiddle14_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle14_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmiddle15_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle15_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmiddle16_lower VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiddle16_upper V23 VMID sky130_fd_pr__cap_mim_m3_2 w=30 l=30
* high stacks: VMID on met3, V23 on met4, VDDH on met5
xchigh1_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh1_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xchigh2_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh2_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xchigh3_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh3_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xchigh4_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh4_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xchigh5_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh5_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xchigh6_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh6_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xchigh7_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh7_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xchigh8_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh8_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xchigh9_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh9_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xchigh10_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh10_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xchigh11_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh11_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xchigh12_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh12_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xchigh13_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh13_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xchigh14_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh14_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xchigh15_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh15_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xchigh16_lower V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh16_upper VDDH V23 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
* END LADDER

.ends gomrail_bias
