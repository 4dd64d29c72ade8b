# macro_area, attempt 2: 3 pairs with a trim from VMID to VSS

A capacitor from VMID to VSS was swept with 3 and 4 pairs to balance the coupling that lifts VMID in the 2 us ramp. At 2.07 pF with 3 pairs the 2 us ramp at ff_rchigh came to 1.952 V, the best of the sweep, but the trim pulls VMID down on every slower ramp and at the other corners: the mid-rail ratio fell to 0.449 at ss_rclow, the stress row reached 2.034 V at ff_rchigh, the crossing sf_hot 2.040 V against 1.90 V, and the HBM peak 4.668 V at ss_rclow, 85 C, above the pad budget's 4.6 V. No fixed trim holds every corner.
