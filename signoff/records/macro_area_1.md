# macro_area, attempt 1: the ladder cut to 3 pairs

The ladder of 16 stacked pairs of each kind (48 footprints of 30 x 30 um, 64,936 um2 with the diode string) is two thirds of the macro. With the bias as its schematic and the other cells extracted (revision 56f2032), the rows were run on ladders of 16, 4 and 3 pairs of each kind at their worst corners. Every row but the ramps held at 3 pairs (HBM peak 4.343 V against the pad budget's 4.6 V, gate stress 2.545 V, powered peak 5.548 V, release 2.64 us, mid-rail 0.508 to 0.514). The 2 us ramp to 3.6 V put 2.212 V (4 pairs) and 2.292 V (3 pairs) on the hold's lower nfet at ff_rchigh against 1.98 V, because VMID overshoots through the ramp and the nfet's drain follows it, and the 5 us ramp reached 1.953 V at ss_rclow against the 1.90 V margin row. A fit of the 2 us figures puts the fewest pairs that hold at about 14.
