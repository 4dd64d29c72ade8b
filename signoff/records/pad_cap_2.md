# pad_cap, attempt 2: both diodes with 58 um stripes

With DUP as 27 stripes of 58 um, so that its straps carry 1.3 A at 18 mA per um, the extraction gave 4.41 pF at 1.65 V, 5.01 pF at 0 V and 4.62 pF at 3.3 V (revision 05956e5). Of the 4.41 pF the junctions hold about 2.2 pF by the cards' figures and the wiring 2.2 pF, most of it the facing li and met1 of stripes and bars 0.34 um apart. Doubling the strap gaps to 1.2 um on an earlier cut removed 5% of the wiring capacitance.
