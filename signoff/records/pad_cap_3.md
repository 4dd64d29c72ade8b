# pad_cap, attempt 3: a quarter of the stripes

With 13 DDN and 7 DUP stripes, on the schematic in a scratch copy (no wiring but the bench's 15 fF), padcap gave 0.565 pF at 1.65 V, still above 0.5 pF. The pad bench then gave PS 6.45 V and ND 7.02 V at ss_rclow, 85 C, against 6 V. The junction edge that holds PS and ND at 6 V sets the diodes' resistance, their sidewall capacitance and the facing metal alike, so the row and the two paths cannot be met together.
