load gomrail_clamp
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    if {$port} {port make}
}

# One side of a tap ring. Contacts stop 0.8 um short of each end so that
# the cuts of two sides never meet in a corner.
proc tapside {tap contact x1 y1 x2 y2 {stack 0}} {
    rect $tap $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set mid [expr {($y1 + $y2) / 2.0}]
        rect li $x1 [expr {$mid - 0.165}] $x2 [expr {$mid + 0.165}]
        set cut [list [expr {$x1 + 0.8}] [expr {$mid - 0.085}] [expr {$x2 - 0.8}] [expr {$mid + 0.085}]]
    } else {
        set mid [expr {($x1 + $x2) / 2.0}]
        rect li [expr {$mid - 0.165}] $y1 [expr {$mid + 0.165}] $y2
        set cut [list [expr {$mid - 0.085}] [expr {$y1 + 0.8}] [expr {$mid + 0.085}] [expr {$y2 - 0.8}]]
    }
    rect $contact {*}$cut
    if {$stack} {
        lassign $cut cx1 cy1 cx2 cy2
        rect m1 $x1 $y1 $x2 $y2
        rect m2 $x1 $y1 $x2 $y2
        rect mcon {*}$cut
        rect via1 $cx1 [expr {$mid - 0.13}] $cx2 [expr {$mid + 0.13}]
        rect via2 $cx1 [expr {$mid - 0.14}] $cx2 [expr {$mid + 0.14}]
    }
}

proc tapring {tap contact x1 y1 x2 y2 {stackside ""}} {
    set w 0.6
    tapside $tap $contact $x1 $y1 $x2 [expr {$y1 + $w}] [expr {$stackside eq "bottom"}]
    tapside $tap $contact $x1 [expr {$y2 - $w}] $x2 $y2 [expr {$stackside eq "top"}]
    tapside $tap $contact $x1 $y1 [expr {$x1 + $w}] $y2
    tapside $tap $contact [expr {$x2 - $w}] $y1 $x2 $y2
}

# FLOORPLAN
set width 104.0
set height 55.7
set nf 200                            ;# fingers per row
set pitch 0.48                        ;# finger pitch of the nfet generator
set rowx 3.855                        ;# left edge of every row's diffusion
set rowend [expr {$rowx + $nf * $pitch + 0.29}]
set mlrows {2.1 8.3 14.5}
set murows {24.7 30.9 37.1 43.3}
set spinex1 2.805
set spinex2 3.305

# FINGER ROWS
# MU over ML, VX between them
box values [format %.3fum $rowx] [format %.3fum [lindex $murows 0]] [format %.3fum $rowx] [format %.3fum [lindex $murows 0]]
magic::gencell sky130::sky130_fd_pr__nfet_01v8 mu_0 w 5 l 0.15 nf $nf guard 0   ;# 800 fingers of MU, 600 of ML
set fet [instance list celldef mu_0]
foreach {name y} [list mu_1 [lindex $murows 1] mu_2 [lindex $murows 2] mu_3 [lindex $murows 3] \
        ml_0 [lindex $mlrows 0] ml_1 [lindex $mlrows 1] ml_2 [lindex $mlrows 2]] {
    box values [format %.3fum $rowx] [format %.3fum $y] [format %.3fum $rowx] [format %.3fum $y]
    getcell $fet
    identify $name
}

# SOURCE AND DRAIN BARS
# source low, drain high
foreach y [concat $mlrows $murows] {
    rect m2 0 [expr {$y + 0.44}] $width [expr {$y + 2.84}]
    rect m2 0 [expr {$y + 3.04}] $width [expr {$y + 5.44}]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set x [expr {$rowx + 0.015 + $pitch * $strip}]
        if {$strip % 2} {
            rect via1 $x [expr {$y + 0.44}] [expr {$x + 0.26}] [expr {$y + 2.84}]
        } else {
            rect via1 $x [expr {$y + 3.04}] [expr {$x + 0.26}] [expr {$y + 5.44}]
        }
    }
}

# GATE BARS
# Gate contacts alternate top and bottom at L = 0.15 um, so every row needs a
# met1 bar along both edges. Neighbouring rows share one.
foreach rows [list $mlrows $murows] {
    set first [lindex $rows 0]
    set last [lindex $rows end]
    rect m1 $spinex1 [expr {$first - 0.15}] $rowend [expr {$first + 0.28}]
    foreach y [lrange $rows 0 end-1] {
        rect m1 $spinex1 [expr {$y + 5.6}] $rowend [expr {$y + 6.48}]
    }
    rect m1 $spinex1 [expr {$last + 5.6}] $rowend [expr {$last + 6.03}]
    rect m1 $spinex1 [expr {$first - 0.15}] $spinex2 [expr {$last + 6.03}]
}

# RINGS
# Row ends stay 0.5 um from the p-taps, because the p-well that Magic rebuilds
# from GDS bridges only gaps under about 1.1 um, and every MU row reaches the
# VX ring through it.
tapring psd psc 0 0 $width $height bottom                                        ;# outer guard, VSS
tapring psd psc [expr {$rowx - 1.1}] 1.0 [expr {$rowend + 1.1}] 21.48 bottom     ;# ML, VSS
tapring psd psc [expr {$rowx - 1.1}] 23.6 [expr {$rowend + 1.1}] 50.28 bottom    ;# MU's p-well, VX

# deep n-well on VDDH
rect dnwell 1.255 22.1 102.745 51.78
rect nwell 0.855 21.7 103.145 23.4
rect nwell 0.855 50.48 103.145 52.18
rect nwell 0.855 21.7 2.555 52.18
rect nwell 101.445 21.7 103.145 52.18
tapring nsd nsc 1.405 22.25 102.595 51.63
tapside nsd nsc 10.0 51.03 100.0 51.63 1        ;# tie to the VDDH band

# STRAPS
# Discharge straps are sized for 2.6 A at 20 mA/um. Every horizontal cut
# through VDDH, VX or VSS crosses at least 130 um of met3 to met5.
set columns 22
set vsstop 4.94
set vxbottom 17.94
set vxtop 27.14
set vddhbottom 46.74

rect m3 0 0 $width $vsstop
rect m4 0 0 $width $vsstop
rect via3 0.1 0.1 [expr {$width - 0.1}] [expr {$vsstop - 0.1}]
rect m3 0 $vxbottom $width $vxtop
rect m4 0 $vxbottom $width $vxtop
rect via3 0.1 [expr {$vxbottom + 0.1}] [expr {$width - 0.1}] [expr {$vxtop - 0.1}]
rect m3 0 $vddhbottom $width $height
rect m4 0 $vddhbottom $width $height
rect via3 0.1 [expr {$vddhbottom + 0.1}] [expr {$width - 0.1}] [expr {$height - 0.1}]

rect m5 0 0 $width 18.5
rect via4 0.2 0.2 [expr {$width - 0.2}] [expr {$vsstop - 0.2}]
rect m5 0 20.1 $width 24.4
rect via4 0.2 20.3 [expr {$width - 0.2}] 24.2
rect m5 0 26.0 $width $height
rect via4 0.2 [expr {$vddhbottom + 0.2}] [expr {$width - 0.2}] [expr {$height - 0.2}]

for {set k 0} {$k < $columns} {incr k} {
    set x [expr {4.8 * $k}]
    rect m3 $x [expr {$vsstop + 0.6}] [expr {$x + 3.2}] [expr {$vddhbottom - 0.6}]
    rect m4 [expr {$x + 0.1}] [expr {$vsstop + 0.6}] [expr {$x + 3.1}] [expr {$vddhbottom - 0.6}]
    rect via3 [expr {$x + 0.2}] [expr {$vsstop + 0.7}] [expr {$x + 3.0}] [expr {$vddhbottom - 0.7}]
    if {$k == $columns - 1} break

    # Column vias stop short of the bands. Where they merged, Magic cut the
    # neighbouring VX columns twice over, a fraction of a pitch apart.
    set x [expr {$x + 3.6}]
    rect m3 $x 0 [expr {$x + 0.8}] [expr {$vxbottom - 0.6}]
    rect m4 [expr {$x - 0.2}] 0 [expr {$x + 1.0}] [expr {$vxbottom - 0.6}]
    rect via3 $x [expr {$vsstop + 0.1}] [expr {$x + 0.8}] [expr {$vxbottom - 0.7}]
    rect via4 [expr {$x - 0.19}] [expr {$vsstop + 0.3}] [expr {$x + 0.99}] [expr {$vxbottom - 0.8}]
    rect m3 $x [expr {$vxtop + 0.6}] [expr {$x + 0.8}] $height
    rect m4 [expr {$x - 0.2}] [expr {$vxtop + 0.6}] [expr {$x + 1.0}] $height
    rect via3 $x [expr {$vxtop + 0.7}] [expr {$x + 0.8}] [expr {$vddhbottom - 0.1}]
    rect via4 [expr {$x - 0.19}] [expr {$vxtop + 0.8}] [expr {$x + 0.99}] [expr {$vddhbottom - 0.3}]
}

# BARS TO COLUMNS
foreach {y1 y2} [list 2.64 4.84 18.04 19.84 25.24 27.04 46.84 48.64] {
    rect via2 0.1 $y1 [expr {$width - 0.1}] $y2
}
foreach {y1 y2} [list 5.64 7.44 11.44 13.64 31.44 33.64 37.64 39.84 43.84 46.04] {
    for {set k 0} {$k < $columns} {incr k} {
        set x [expr {4.8 * $k}]
        rect via2 $x $y1 [expr {$x + 3.2}] $y2
    }
}
foreach {y1 y2} [list 8.84 11.04 15.04 17.24 27.84 30.04 34.04 36.24 40.24 42.44] {
    for {set k 0} {$k < $columns - 1} {incr k} {
        set x [expr {4.8 * $k + 3.6}]
        rect via2 $x $y1 [expr {$x + 0.8}] $y2
    }
}

# RESISTORS
# xrvx1 below xrvx2, NVX at the right heads
foreach {name y} {xrvx1 52.9 xrvx2 53.9} {
    box values 4um [format %.3fum $y] 4um [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l 53.5 guard 0
    select cell $name
    clockwise 90
    select clear
}
rect m1 60.8 52.95 61.3 54.2                      ;# NVX

rect mcon 5.05 49.895 5.45 50.065                 ;# VX from its ring
rect m1 4.95 49.8 5.55 50.7
rect via1 5.12 50.3 5.38 50.6
rect m2 4.95 50.2 5.55 53.3
rect via1 5.0 52.945 5.5 53.205

rect via1 2.925 49.0 3.185 49.26                  ;# VMID from its spine
rect m2 $spinex1 48.9 $spinex2 54.35
rect m2 0 53.8 4.75 54.35
rect via1 4.2 53.945 4.6 54.205

rect via1 2.925 8.0 3.185 8.26                    ;# DRV from its spine
rect m2 0 7.7 $spinex2 8.58

# PORTS
pin VDDH m5 50.0 53.2 54.0 55.2
pin VMID m2 0.1 53.85 1.0 54.3
pin DRV m2 0.1 7.75 1.0 8.53
pin VSS m5 50.0 0.5 54.0 2.5
pin VX m5 50.0 21.0 54.0 23.5 0
pin NVX m1 60.85 53.3 61.25 53.8 0

# OUTPUT
select top cell
gds write build/layout/gomrail_clamp.gds
quit -noprompt
