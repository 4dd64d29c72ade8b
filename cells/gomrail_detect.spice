* Edge detector: VRC lags a rising rail by RC, and follows a falling one through its diode
.subckt gomrail_detect VDDH VRC VSS

* RC = 202 kOhm * 2.9 pF = 0.59 us nominal. The lag at 0.36 V/us stays near 0.3 V
* even at 1.36 times nominal, well under P1's threshold. Four 53.5 um segments
* of 0.35 um res_high_po, 202 kOhm with their heads.
xr1 VDDH NR1 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xr2 NR1 NR2 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xr3 NR2 NR3 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xr4 NR3 VRC VSS sky130_fd_pr__res_high_po w=0.35 l=53.5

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

* WIRE LOADS (estimates until drawn)
cwrc VRC VSS 20f

.ends gomrail_detect
