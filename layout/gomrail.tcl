# The leaves are kept as their own GDS, so the macro carries exactly what each
# leaf's checks passed.
gds readonly true
foreach leaf {gomrail_bias gomrail_clamp gomrail_driver gomrail_detect} {
    gds read build/layout/$leaf.gds
}
load gomrail
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 {port 0}} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    if {$port} {port make}
}

proc place {cell name x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# Metal and vias from one layer up to another over the same box
proc stack {x1 y1 x2 y2 bottom top} {
    set metals {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    set first [lsearch $metals $bottom]
    set last [lsearch $metals $top]
    for {set k $first} {$k <= $last} {incr k} {
        rect [lindex $metals $k] $x1 $y1 $x2 $y2
    }
    for {set k $first} {$k < $last} {incr k} {
        set inset [expr {[lindex $vias $k] eq "via4" ? 0.2 : 0.1}]
        rect [lindex $vias $k] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# FLOORPLAN
# The bias cell is mirrored so that its tap spines come out at the corner next
# to the driver. The driver's gate columns face a channel of top-level wiring,
# with the clamp and the detector on its far side.
set biaswidth 586.08
set biasheight 110.5
set driverx [expr {$biaswidth + 4.0}]
set gatex1 [expr {$driverx + 26.6}]   ;# driver gate columns
set gatex2 [expr {$driverx + 27.4}]
set spinex1 [expr {$driverx + 37.4}]  ;# VSS spine in the channel
set spinex2 [expr {$driverx + 40.4}]
set v13x [expr {$driverx + 41.0}]
set v23x [expr {$driverx + 42.8}]
set vmidx [expr {$driverx + 44.6}]
set clampx [expr {$driverx + 47.0}]
set detectx $clampx
set detecty 73.5
set width [expr {$clampx + 104.0}]

place gomrail_bias xbias $biaswidth 0 h
place gomrail_driver xdriver $driverx 0
place gomrail_clamp xclamp $clampx 0
place gomrail_detect xdetect $detectx $detecty

# VSS
# The pin is a met5 stripe over the clamp's own VSS band, so the discharge
# leaves the clamp with no bus of the macro's in series. Both rail pins run
# 151 um along the driver, the channel and the clamp, more than the 130 um that
# 2.6 A needs at 20 mA/um, so the chip's buses must land along them, not at an end.
set vsstop 18.5
rect m5 [expr {$biaswidth - 0.5}] 0 $width $vsstop
rect m4 [expr {$biaswidth - 0.5}] 0.3 [expr {$driverx - 0.5}] 3.5   ;# bias band
rect via4 [expr {$biaswidth - 0.3}] 0.5 [expr {$driverx - 0.7}] 3.3

rect m4 $spinex1 0.5 $spinex2 138.6
rect via4 [expr {$spinex1 + 0.2}] 0.7 [expr {$spinex2 - 0.2}] [expr {$vsstop - 0.5}]
rect m1 [expr {$driverx + 36.1}] 1.0 $spinex2 5.5                  ;# driver ring
stack $spinex1 1.0 $spinex2 5.5 m1 m4
rect m3 $spinex1 0.5 [expr {$clampx + 0.5}] 4.5                    ;# clamp band
rect m4 $spinex1 0.5 [expr {$clampx + 0.5}] 4.5
rect via3 [expr {$spinex2 + 0.1}] 0.6 [expr {$clampx - 0.1}] 4.4

foreach {y1 y2} {76.0 80.0 136.0 138.6} {
    rect m1 [expr {$driverx + 36.1}] $y1 [expr {$detectx + 0.9}] $y2  ;# driver and detector rings
    stack $spinex1 $y1 $spinex2 $y2 m1 m4
}

# VDDH
# The pin is a met5 stripe over the clamp's VDDH band and across the driver,
# where it drops onto the driver's met4 VDDH strap.
set vddhy1 26.0
set vddhy2 64.0
rect m5 [expr {$biaswidth - 1.5}] $vddhy1 $width $vddhy2
rect via4 [expr {$driverx + 5.8}] [expr {$vddhy1 + 1.0}] [expr {$driverx + 8.7}] [expr {$vddhy2 - 1.0}]
rect m5 [expr {$biaswidth - 1.5}] $vddhy1 [expr {$driverx - 0.5}] [expr {$biasheight - 0.1}]  ;# bias band

set tapx [expr {$detectx + 61.5}]             ;# detector's VDDH plate
set tapy [expr {$detecty + 53.5}]
rect m5 [expr {$tapx - 0.5}] $vddhy1 [expr {$tapx + 4.5}] [expr {$tapy + 10.5}]
stack $tapx $tapy [expr {$tapx + 4.0}] [expr {$tapy + 10.5}] m1 m5

# DRV
# From the foot of the coupling MIM's bottom plate, on met3 under the VSS spine,
# to the clamp's met2 port.
set drvy1 7.7
set drvy2 8.58
rect m3 [expr {$driverx + 23.0}] $drvy1 [expr {$vmidx + 1.0}] $drvy2
stack $vmidx 7.5 [expr {$vmidx + 1.0}] 8.8 m2 m3
rect m2 $vmidx $drvy1 [expr {$clampx + 0.5}] $drvy2

# GATE TAPS
# A via on the driver's met1 gate column and a met2 run into the channel
proc gatetap {y1 y2 x} {
    global gatex1 gatex2
    rect m1 $gatex1 $y1 $gatex2 $y2
    rect via1 [expr {$gatex1 + 0.15}] [expr {$y1 + 0.15}] [expr {$gatex2 - 0.15}] [expr {$y2 - 0.15}]
    rect m2 $gatex1 $y1 $x $y2
}

# BIAS TAPS
# Each spine leaves the bias cell's top edge on met3 and crosses the driver on
# met5, the only layer that the driver leaves free, down to a met3 line in the
# channel.
proc biastap {spine y line} {
    global biaswidth biasheight
    set x1 [expr {$biaswidth - $spine - 1.2}]
    set x2 [expr {$biaswidth - $spine}]
    rect m3 $x1 [expr {$biasheight - 0.5}] $x2 $y
    stack [expr {$x1 - 0.2}] $y [expr {$x2 + 0.2}] [expr {$y + 1.6}] m3 m5
    rect m5 [expr {$x1 - 0.2}] $y [expr {$line + 1.4}] [expr {$y + 1.6}]
    stack [expr {$line - 0.2}] $y [expr {$line + 1.4}] [expr {$y + 1.6}] m3 m5
}

# V13 AND V23
gatetap 39.6 40.4 [expr {$v13x + 1.0}]
stack $v13x 39.5 [expr {$v13x + 1.0}] 40.5 m2 m3
rect m3 $v13x 39.5 [expr {$v13x + 1.0}] 119.0
biastap 10.0 119.0 $v13x

gatetap 96.6 97.4 [expr {$v23x + 1.0}]
stack $v23x 96.5 [expr {$v23x + 1.0}] 97.5 m2 m3
rect m3 $v23x 96.5 [expr {$v23x + 1.0}] 115.6
biastap 12.2 115.6 $v23x

# VMID
set vmidy1 47.6
set vmidy2 48.15
stack $vmidx [expr {$vmidy1 - 0.25}] [expr {$vmidx + 1.0}] [expr {$vmidy2 + 0.25}] m2 m3
rect m2 $vmidx $vmidy1 [expr {$clampx + 0.5}] $vmidy2
rect m3 $vmidx [expr {$vmidy1 - 0.25}] [expr {$vmidx + 1.0}] 112.2
biastap 14.4 112.2 $vmidx

# VRC
gatetap 131.3 132.2 [expr {$detectx + 3.0}]

# LABELS
pin VSS m5 $driverx 0 $width $vsstop 1
pin VDDH m5 $driverx $vddhy1 $width $vddhy2 1
pin DRV m2 $vmidx $drvy1 $clampx $drvy2
pin VRC m2 $spinex2 131.3 $detectx 132.2
pin V13 m3 $v13x 100.0 [expr {$v13x + 1.0}] 101.0
pin V23 m3 $v23x 100.0 [expr {$v23x + 1.0}] 101.0
pin VMID m3 $vmidx 100.0 [expr {$vmidx + 1.0}] 101.0

select top cell
gds write build/layout/gomrail.gds
quit -noprompt
