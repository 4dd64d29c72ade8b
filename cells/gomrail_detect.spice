* Edge detector: VRC lags a rising rail by RC, and follows a falling one through its diode
.subckt gomrail_detect VDDH VRC NR1 VSS

* RC = 81 kOhm * 2.9 pF = 0.23 us nominal. At 101 kOhm a 2 us ramp to 3.6 V fired
* the clamp at ff_rchigh (5.8 mA). With the driver's hold carrying the step, the
* on-time at the shortest RC stays above 1.1 us. Two 42.8 um segments of 0.35 um
* res_high_po. The hold pulls NR1 down.
xr1 VDDH NR1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.8
xr2 NR1 VRC VSS sky130_fd_pr__res_high_po w=0.35 l=42.8

* Two 30 x 24 um MIM units, 2.9 pF
xc1 VRC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=24
xc2 VRC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=24

* p+ in an n-well on VDDH, so VRC can never sit a diode above a falling rail,
* where P1's gate would otherwise hold the rail's whole drop for about one RC.
* A 0.1 us power-down from 3.6 V pulls 0.1 A out of the 2.9 pF, so the diode is
* 20 x 20 um to keep VRC within about 0.6 V of VDDH even at ss and 0 C.
* rs_int=0 as in the kit's own ESD diodes, because its 0.6 pOhm default stops
* the operating point from converging on VRC.
xdr VRC VDDH sky130_fd_pr__diode_pd2nw_05v5 area=400 perim=80 rs_int=0

* P1 LIMITER
* Two diode-connected pfets from VDDH to VRC, each in its own n-well tied to its
* source, hold P1's source-gate voltage near 2.2 V in a discharge. They carry
* nothing at DC, and through a ramp the 0.3 V lag leaves them far below
* threshold. Two, not three, because three let the lag past 3.0 V in the rail's
* first nanosecond.
xlp1 NL NL VDDH VDDH sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xlp2 VRC VRC NL NL sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32

.ends gomrail_detect
