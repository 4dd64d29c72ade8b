* Gomrail power-rail clamp for the 3.3 V I/O rail
.include gomrail_bias.spice
.include gomrail_detect.spice
.include gomrail_driver.spice
.include gomrail_clamp.spice

.subckt gomrail VDDH VSS
xbias VDDH V23 VMID V13 VSS gomrail_bias
xdetect VDDH VRC NR1 VSS gomrail_detect
xdriver VDDH VRC NR1 V23 VMID V13 DRV VSS gomrail_driver
xclamp VDDH VMID DRV VSS gomrail_clamp
.ends gomrail
