# pad_leak_above_rail, attempt 2: a quarter of DUP

With 7 DUP stripes, on the schematic in a scratch copy, padleak gave 946 nA, while PS rose to 6.45 V at ss_rclow, 85 C.
