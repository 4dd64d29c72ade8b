* I/O-pad diode pair: DUP from PAD to the rail, DDN from VSS to PAD
.subckt gomrail_pad PAD VDDH VSS

* 52 stripes of 0.45 x 58 um. ND (pad negative to VDDH, through the rail clamp) sets the
* size: 0.395 Ohm by estimate holds it at 5.68 V, 0.32 V under the 6 V limit.
xddn VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=1357.2 perim=6078.8 rs_int=0

* 39 stripes of 0.85 x 40 um. PS (pad positive to VSS, through the rail clamp) sets the
* size: 0.310 Ohm by estimate holds it at 5.68 V, 0.32 V under the 6 V limit.
xdup PAD VDDH sky130_fd_pr__diode_pd2nw_05v5 area=1326 perim=3186.3 rs_int=0

.ends gomrail_pad
