# pad_leak_above_rail, attempt 1: DUP as drawn

With the pad at 3.3 V over a 3.0 V VDDH at ff, 85 C, padleak on the extracted cell (27 DUP stripes, 3,178 um of perimeter) gave 3,648 nA against 10 nA (revision 05956e5). DUP is forward-biased by 0.3 V and conducts about 1,250 times its saturation current, about 0.9 pA per um of perimeter at 85 C.
