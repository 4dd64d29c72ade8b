* I/O-pad diode pair: DUP from PAD to the rail, DDN from VSS to PAD
.subckt gomrail_pad PAD VDDH VSS

* 52 stripes of 0.45 x 58 um. ND (pad negative to VDDH, through the rail clamp) sets the
* size: 0.395 Ohm by estimate holds it at 5.68 V, 0.32 V under the 6 V limit.
xddn VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=1357.2 perim=6078.8 rs_int=0

* 27 stripes of 0.85 x 58 um. PS (pad positive to VSS, through the rail clamp) sets the
* count: 0.276 Ohm by estimate. The stripes are as long as DDN's so that six straps
* of each net carry the 1.3 A out at 18 mA per um of metal.
xdup PAD VDDH sky130_fd_pr__diode_pd2nw_05v5 area=1331.1 perim=3177.9 rs_int=0

.ends gomrail_pad
