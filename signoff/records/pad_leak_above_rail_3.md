# pad_leak_above_rail, attempt 3: one DUP stripe

With a single DUP stripe (117.7 um of perimeter), on the schematic in a scratch copy, padleak gave 136 nA. 10 nA needs under about 9 um of perimeter, against the 3,178 um that holds PS at 6 V.
