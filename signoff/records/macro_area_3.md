# macro_area, attempt 3: the ladder drawn for the top band

Three pairs of 30 x 14.8 um units with two 30 x 18 um trim units (2.19 pF) were drawn at 155.8 x 64.9 um, DRC and LVS clean, for the top band of a 160 x 200 um floorplan in which the driver (160 x 62.5 um) and the detector (50.25 x 54.75 um) were redrawn, both DRC and LVS clean with their own rows met (4.041 V HBM peak on the driver, 1.218 us on-time on the detector). On the schematic this ladder gave the 2 us ramp 1.954 V, but the HBM peak rose to 4.898 V and the gate stress to 3.005 V, so the floorplan was not kept, and the macro stays at 864.25 x 111.825 um (96,645 um2).
