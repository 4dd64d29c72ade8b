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

* WIRE LOADS (estimates until drawn)
cw23 V23 VSS 0.1p
cwmid VMID VSS 0.3p
cw13 V13 VSS 0.1p

* The ladder sets the taps during a ramp or a discharge, because at ss and 0 C
* the string needs milliseconds to move a tap. Each half is 17 units in series
* with 34 units, 20.6 pF, so MU's gate and the tap strays move VMID little.
* LADDER (typed out by cells/ladder.py, do not edit by hand)
* V13 to VSS, 17 units, 30.9 pF
xcv13_1 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_2 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_3 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_4 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_5 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_6 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_7 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_8 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_9 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_10 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_11 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_12 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_13 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_14 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_15 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_16 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13_17 V13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* VMID to V13, 34 units, 61.8 pF
xcmid_1 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_2 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_3 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_4 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_5 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_6 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_7 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_8 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_9 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_10 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_11 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_12 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_13 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_14 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_15 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_16 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_17 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_18 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_19 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_20 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_21 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_22 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_23 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_24 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_25 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_26 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_27 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_28 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_29 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_30 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_31 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_32 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_33 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid_34 VMID V13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* V23 to VMID, 34 units, 61.8 pF
xcv23_1 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_2 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_3 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_4 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_5 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_6 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_7 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_8 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_9 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_10 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_11 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_12 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_13 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_14 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_15 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_16 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_17 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_18 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_19 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_20 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_21 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_22 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_23 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_24 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_25 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_26 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_27 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_28 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_29 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_30 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_31 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_32 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_33 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv23_34 V23 VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* VDDH to V23, 17 units, 30.9 pF
xctop_1 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_2 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_3 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_4 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_5 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_6 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_7 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_8 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_9 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_10 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_11 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_12 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_13 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_14 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_15 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_16 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctop_17 VDDH V23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* END LADDER

.ends gomrail_bias
