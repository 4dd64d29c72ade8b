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
# The bias cell is mirrored so that its tap spines come out at its top right
# corner. A channel of top-level wiring runs down its right edge, and the clamp
# and the detector sit side by side on the bottom. The detector is mirrored so
# that its MIMs are at the far end. The driver is turned a quarter clockwise
# and lies across both, with its gate columns facing down into the gap above
# the clamp and its coupling MIM at the channel end.
set biaswidth 586.08
set biasheight 110.5
set v13x 586.5                        ;# channel columns
set v23x 588.0
set vmidx 589.5
set drvx1 591.0
set drvx2 592.5
set clampx 593.0
set detectx [expr {$clampx + 106.0}]  ;# detector nwell 5 um from the clamp deep nwell
set detectend [expr {$detectx + 69.8}]
set driverx $clampx                   ;# driver's MIM end
set drivertop 104.5                   ;# 1 um clear of the detector

place gomrail_bias xbias $biaswidth 0 h
place gomrail_driver xdriver $driverx $drivertop 90
place gomrail_clamp xclamp $clampx 0
place gomrail_detect xdetect $detectend 0 h

# A box in the driver's own coordinates, x across its 37 um and y along its 172 um
proc driverbox {x1 y1 x2 y2} {
    global driverx drivertop
    return [list [expr {$driverx + $y1}] [expr {$drivertop - $x2}] \
        [expr {$driverx + $y2}] [expr {$drivertop - $x1}]]
}

# VSS
# The pin is a met5 stripe over the clamp's own VSS band, so the discharge
# leaves the clamp with no bus of the macro's in series. Both rail pins run
# 133 um along the clamp and the detector, more than the 130 um that 2.6 A
# needs at 20 mA/um, so the chip's buses must land along them, not at an end.
# The stripes stop 1.4 um short of the detector's MIMs, whose top plates are
# VRC, so the rails add almost no coupling to the detector's RC node.
set railend [expr {$detectx + 27.0}]
set vsstop 24.7
rect m5 [expr {$biaswidth - 0.5}] 0 $railend $vsstop
rect m4 [expr {$biaswidth - 0.5}] 0.3 [expr {$biaswidth + 3.5}] 3.5    ;# bias band
rect via4 [expr {$biaswidth - 0.3}] 0.5 [expr {$biaswidth + 3.3}] 3.3

# The detector's ring meets the clamp's outer ring at the bottom and the
# driver's ring at the top, both on met1.
rect m1 [expr {$clampx + 103.4}] 0 [expr {$detectx + 0.6}] 0.6
rect m1 [expr {$detectx + 5.0}] 65.6 [expr {$detectx + 8.0}] [expr {$drivertop - 36.2}]

# VDDH
# The pin is a met5 stripe over the clamp's VDDH band and the detector's diode
# end, where a stack drops onto the detector's VDDH plate. A met5 column on the
# bias's edge joins it to the bias's band, and a branch from there drops onto
# the driver's met4 VDDH strap.
set vddhy1 32.2
set vddhy2 64.0
rect m5 [expr {$biaswidth - 1.5}] $vddhy1 $railend $vddhy2
rect m5 [expr {$biaswidth - 1.5}] $vddhy1 [expr {$biaswidth + 3.5}] [expr {$biasheight - 0.1}]  ;# bias band
rect m5 [expr {$biaswidth - 1.5}] [expr {$drivertop - 9.5}] [expr {$driverx + 40.0}] [expr {$drivertop - 5.0}]
rect via4 {*}[driverbox 5.8 21.0 8.7 39.0]

set tapx [expr {$detectx + 4.3}]              ;# detector's VDDH plate
stack $tapx 53.5 [expr {$tapx + 4.0}] $vddhy2 m1 m5

# BIAS TAPS
# The spines leave the bias's top edge on met3. V13, the outermost, turns along
# the edge, V23 turns 0.4 um above it, and VMID crosses both on met4, so the
# taps add only 1.2 um to the bias's height. VMID keeps 0.4 um from the bias's
# met4 band, which is wide metal (met4.5b).
proc spine {offset} {
    global biaswidth
    return [list [expr {$biaswidth - $offset - 1.2}] [expr {$biaswidth - $offset}]]
}
set turny1 110.9
set turny2 111.7

lassign [spine 10.0] x1 x2
rect m3 $x1 109.7 [expr {$v13x + 1.0}] 110.5
lassign [spine 12.2] x1 x2
rect m3 $x1 110.0 $x2 $turny2
rect m3 $x1 $turny1 [expr {$v23x + 1.0}] $turny2
lassign [spine 14.4] x1 x2
rect m3 $x1 110.0 $x2 $turny2
rect m4 $x1 $turny1 [expr {$vmidx + 1.0}] $turny2
rect via3 [expr {$x1 + 0.1}] [expr {$turny1 + 0.1}] [expr {$x2 - 0.1}] [expr {$turny2 - 0.1}]

# GATE TAPS
# A via on the driver's met1 gate column and a met2 drop out of its lower edge
proc gatetap {y1 y2 bottom} {
    set column [driverbox 26.6 $y1 27.4 $y2]
    rect m1 {*}$column
    rect via1 {*}[driverbox 26.75 [expr {$y1 + 0.15}] 27.25 [expr {$y2 - 0.15}]]
    lassign $column x1 y x2 top
    rect m2 $x1 $bottom $x2 $top
    return [list $x1 $x2]
}

# V13 AND V23
# Down the channel on met3 and along the gap over the clamp on met2
set v13y 65.0
set v23y 63.0
rect m3 $v13x $v13y [expr {$v13x + 1.0}] 110.5
stack $v13x $v13y [expr {$v13x + 1.0}] [expr {$v13y + 1.0}] m2 m3
# The V13 tap sits past the gate limiter, whose met2 bars reach the driver's edge.
lassign [gatetap 56.0 56.8 $v13y] x1 x2
rect m2 $v13x $v13y $x2 [expr {$v13y + 1.0}]

rect m3 $v23x $v23y [expr {$v23x + 1.0}] $turny2
stack $v23x $v23y [expr {$v23x + 1.0}] [expr {$v23y + 1.0}] m2 m3
lassign [gatetap 96.6 97.4 $v23y] x1 x2
rect m2 $v23x $v23y $x2 [expr {$v23y + 1.0}]

# VMID
# Down the channel on met4, over V13, V23 and DRV, to the clamp's met2 port
set vmidy1 60.0
set vmidy2 60.55
rect m4 $vmidx [expr {$vmidy1 - 0.25}] [expr {$vmidx + 1.0}] $turny2
stack $vmidx [expr {$vmidy1 - 0.25}] [expr {$vmidx + 1.0}] [expr {$vmidy2 + 0.25}] m2 m4
rect m2 $vmidx $vmidy1 [expr {$clampx + 0.5}] $vmidy2

# Along the top edge on met4, clear of the driver, and down onto its pin past the hold pair
set vmidpad [driverbox -7.2 208.9 6.0 209.5]
rect m4 $vmidx $turny1 [lindex $vmidpad 2] $turny2
rect m4 {*}$vmidpad

# NR1
# From the detector's edge along the bottom on met3, then up past the detector's
# end and onto the driver's pin on met4
set detectnr1 [expr {$detectend - 1.8}]
lassign [driverbox 25.5 215.1 27.0 216.3] nr1x1 - nr1x2 nr1y
rect m3 $detectnr1 14.3 $nr1x2 15.5
rect m3 $nr1x1 14.3 $nr1x2 66.0
stack $nr1x1 64.8 $nr1x2 66.0 m3 m4
rect m4 $nr1x1 64.8 $nr1x2 $nr1y

# DRV
# From the coupling MIM's bottom plate out of the driver's end, down the
# channel on met3, to the clamp's met2 port
set drvy1 7.7
set drvy2 8.58
rect m3 {*}[driverbox 15.0 [expr {$drvx1 - $driverx}] 20.0 3.0]
rect m3 $drvx1 7.5 $drvx2 [expr {$drivertop - 15.0}]
stack $drvx1 7.5 $drvx2 8.8 m2 m3
rect m2 $drvx1 $drvy1 [expr {$clampx + 0.5}] $drvy2

# VRC
# Straight down from the gate column into the detector's met2
lassign [gatetap 131.3 132.2 57.0] vrcx1 vrcx2

# LABELS
pin VSS m5 $clampx 0 $railend $vsstop 1
pin VDDH m5 $clampx $vddhy1 $railend $vddhy2 1
pin DRV m2 $drvx2 $drvy1 $clampx $drvy2
pin VRC m2 $vrcx1 66.7 $vrcx2 67.3
pin V13 m3 $v13x 100.0 [expr {$v13x + 1.0}] 101.0
pin V23 m3 $v23x 100.0 [expr {$v23x + 1.0}] 101.0
pin VMID m4 $vmidx 100.0 [expr {$vmidx + 1.0}] 101.0
pin NR1 m3 $nr1x1 30.0 $nr1x2 31.0

select top cell
gds write build/layout/gomrail.gds
quit -noprompt
