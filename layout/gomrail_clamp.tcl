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
set height 61.9
set nf 200                            ;# fingers per MU row
set mlnf 180                          ;# fingers per ML row
set pitch 0.48                        ;# finger pitch of the nfet generator
set rowx 3.855                        ;# left edge of every row's diffusion
set rowend [expr {$rowx + $nf * $pitch + 0.29}]
set mlrowend [expr {$rowx + $mlnf * $pitch + 0.29}]
set mlrows {2.1 8.3 14.5 20.7}
set murows {30.9 37.1 43.3 49.5}
set spinex1 2.805
set spinex2 3.305

# FINGER ROWS
# MU over ML, VX between them
box values [format %.3fum $rowx] [format %.3fum [lindex $murows 0]] [format %.3fum $rowx] [format %.3fum [lindex $murows 0]]
magic::gencell sky130::sky130_fd_pr__nfet_01v8 mu_0 w 5 l 0.15 nf $nf guard 0   ;# 800 fingers of MU
set fet [instance list celldef mu_0]
foreach {name y} [list mu_1 [lindex $murows 1] mu_2 [lindex $murows 2] mu_3 [lindex $murows 3]] {
    box values [format %.3fum $rowx] [format %.3fum $y] [format %.3fum $rowx] [format %.3fum $y]
    getcell $fet
    identify $name
}
box values [format %.3fum $rowx] [format %.3fum [lindex $mlrows 0]] [format %.3fum $rowx] [format %.3fum [lindex $mlrows 0]]
magic::gencell sky130::sky130_fd_pr__nfet_01v8 ml_0 w 5 l 0.15 nf $mlnf guard 0   ;# 720 fingers of ML
set fet [instance list celldef ml_0]
foreach {name y} [list ml_1 [lindex $mlrows 1] ml_2 [lindex $mlrows 2] ml_3 [lindex $mlrows 3]] {
    box values [format %.3fum $rowx] [format %.3fum $y] [format %.3fum $rowx] [format %.3fum $y]
    getcell $fet
    identify $name
}

# SOURCE AND DRAIN BARS
# source low, drain high
foreach {y fingers} [concat {*}[lmap y $mlrows {list $y $mlnf}] {*}[lmap y $murows {list $y $nf}]] {
    rect m2 0 [expr {$y + 0.44}] $width [expr {$y + 2.84}]
    rect m2 0 [expr {$y + 3.04}] $width [expr {$y + 5.44}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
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
foreach {rows end} [list $mlrows $mlrowend $murows $rowend] {
    set first [lindex $rows 0]
    set last [lindex $rows end]
    rect m1 $spinex1 [expr {$first - 0.15}] $end [expr {$first + 0.28}]
    foreach y [lrange $rows 0 end-1] {
        rect m1 $spinex1 [expr {$y + 5.6}] $end [expr {$y + 6.48}]
    }
    rect m1 $spinex1 [expr {$last + 5.6}] $end [expr {$last + 6.03}]
    rect m1 $spinex1 [expr {$first - 0.15}] $spinex2 [expr {$last + 6.03}]
}

# RINGS
# Row ends stay 0.5 um from the p-taps, because the p-well that Magic rebuilds
# from GDS bridges only gaps under about 1.1 um, and every MU row reaches the
# VX ring through it.
tapring psd psc 0 0 $width $height bottom                                        ;# outer guard, VSS
tapring psd psc [expr {$rowx - 1.1}] 1.0 [expr {$rowend + 1.1}] 27.68 bottom     ;# ML, VSS
tapring psd psc [expr {$rowx - 1.1}] 29.8 [expr {$rowend + 1.1}] 56.48 bottom    ;# MU's p-well, VX

# deep n-well on VDDH
rect dnwell 1.255 28.3 102.745 57.98
rect nwell 0.855 27.9 103.145 29.6
rect nwell 0.855 56.68 103.145 58.38
rect nwell 0.855 27.9 2.555 58.38
rect nwell 101.445 27.9 103.145 58.38
tapring nsd nsc 1.405 28.45 102.595 57.83
tapside nsd nsc 10.0 57.23 100.0 57.83 1        ;# tie to the VDDH band

# STRAPS
# Discharge straps are sized for 2.6 A at 20 mA/um. Every horizontal cut
# through VDDH, VX or VSS crosses at least 130 um of met3 to met5.
set columns 22
set vsstop 4.94
set vxbottom 24.14
set vxtop 33.34
set vddhbottom 52.94

rect m3 0 0 $width $vsstop
rect m4 0 0 $width $vsstop
rect via3 0.1 0.1 [expr {$width - 0.1}] [expr {$vsstop - 0.1}]
rect m3 0 $vxbottom $width $vxtop
rect m4 0 $vxbottom $width $vxtop
rect via3 0.1 [expr {$vxbottom + 0.1}] [expr {$width - 0.1}] [expr {$vxtop - 0.1}]
rect m3 0 $vddhbottom $width $height
rect m4 0 $vddhbottom $width $height
rect via3 0.1 [expr {$vddhbottom + 0.1}] [expr {$width - 0.1}] [expr {$height - 0.1}]

rect m5 0 0 $width 24.7
rect via4 0.2 0.2 [expr {$width - 0.2}] [expr {$vsstop - 0.2}]
rect m5 0 26.3 $width 30.6
rect via4 0.2 26.5 [expr {$width - 0.2}] 30.4
rect m5 0 32.2 $width $height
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
foreach {y1 y2} [list 2.64 4.84 24.24 26.04 31.44 33.24 53.04 54.84] {
    rect via2 0.1 $y1 [expr {$width - 0.1}] $y2
}
foreach {y1 y2} [list 5.64 7.44 11.44 13.64 17.64 19.84 37.64 39.84 43.84 46.04 50.04 52.24] {
    for {set k 0} {$k < $columns} {incr k} {
        set x [expr {4.8 * $k}]
        rect via2 $x $y1 [expr {$x + 3.2}] $y2
    }
}
foreach {y1 y2} [list 8.84 11.04 15.04 17.24 21.24 23.44 34.04 36.24 40.24 42.44 46.44 48.64] {
    for {set k 0} {$k < $columns - 1} {incr k} {
        set x [expr {4.8 * $k + 3.6}]
        rect via2 $x $y1 [expr {$x + 0.8}] $y2
    }
}

# RESISTORS
# xrvx1 below xrvx2, NVX at the right heads
foreach {name y} {xrvx1 59.1 xrvx2 60.1} {
    box values 4um [format %.3fum $y] 4um [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l 53.5 guard 0
    select cell $name
    clockwise 90
    select clear
}
rect m1 60.8 59.15 61.3 60.4                      ;# NVX

rect mcon 5.05 56.095 5.45 56.265                 ;# VX from its ring
rect m1 4.95 56.0 5.55 56.9
rect via1 5.12 56.5 5.38 56.8
rect m2 4.95 56.4 5.55 59.5
rect via1 5.0 59.145 5.5 59.405

rect via1 2.925 55.2 3.185 55.46                  ;# VMID from its spine
rect m2 $spinex1 55.1 $spinex2 60.55
rect m2 0 60.0 4.75 60.55
rect via1 4.2 60.145 4.6 60.405

rect via1 2.925 8.0 3.185 8.26                    ;# DRV from its spine
rect m2 0 7.7 $spinex2 8.58

# PORTS
pin VDDH m5 50.0 59.4 54.0 61.4
pin VMID m2 0.1 60.05 1.0 60.5
pin DRV m2 0.1 7.75 1.0 8.53
pin VSS m5 50.0 0.5 54.0 2.5
pin VX m5 50.0 27.2 54.0 29.7 0
pin NVX m1 60.85 59.5 61.25 60.0 0

# OUTPUT
select top cell
gds write build/layout/gomrail_clamp.gds
quit -noprompt
