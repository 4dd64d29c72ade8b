proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc ring {layer x0 y0 x1 y1 width} {
    rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
    rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
    rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
    rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

proc pin {name layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name n $layer
    port make
}

# FLOORPLAN
# Three rows of stacked MIM pairs, VSS at the bottom and VDDH at the top, and
# a trim column on the right when there is a trim. The diode string and the tap
# spines (met3, x 10.0 to 15.6) sit in a column on the left. The taps leave the
# top edge for today's macro. For the macro's 160 x 200 um floorplan they leave
# the bottom edge with VSS (met4), and VDDH is the met5 band along the top edge.
set columns 16                        ;# stacked pairs a row
set length 30.0                       ;# unit height, its width is 30 um
set trimunits 0                       ;# none, or two stacked in a column
set trimlength 18.0                   ;# trim unit height, its width is 30 um
set portedge top                      ;# top, or bottom for the 160 x 200 um floorplan
set half [expr {$length / 2.0}]
set pitch 35.65                       ;# met4 plate to the next pair's A strip
set rise [expr {$length + 5.2}]       ;# row pitch, set by the met5 band between rows
set arrayx 33.0                       ;# centre of the first met3-met4 unit
set low [expr {$half + 5.0}]
set rowy [list $low [expr {$low + $rise}] [expr {$low + 2 * $rise}]]
set height [expr {[lindex $rowy 2] + $half + 5.1}]
if {$trimunits ni {0 2}} {
    error "trimunits must be 0 or 2, not $trimunits"
}
if {$portedge ni {top bottom}} {
    error "portedge must be top or bottom, not $portedge"
}

# The upper trim unit is centred on the VMID band, whose met4 joins its plate.
set trimx [expr {$arrayx + ($columns - 1) * $pitch + 15.93 + 1.3 + 15.93}]
set bandy [expr {([lindex $rowy 1] + [lindex $rowy 2]) / 2.0 - 0.53}]
set trimy [list [expr {$bandy - $trimlength - 2.5}] $bandy]
if {$trimunits} {
    set width [expr {$trimx + 15.93 + 2.4}]
} else {
    set width [expr {$arrayx + ($columns - 1) * $pitch + 15.93 + 2.4}]
}
set fetx 5.3
set fety {}                           ;# xd1 (VSS) to xd6 (VDDH)
for {set index 0} {$index < 6} {incr index} {
    lappend fety [expr {$low + $half - 5.8 + 8 * $index}]
}
set v13x 10.0                         ;# tap spines, met3
set v23x 12.2
set vmidx 14.4

# DEVICES
# The lower unit's top-plate contact is cut to 90% and pushed west, so that the
# upper plate covers it whole (cap2m.8) and still clears the lower unit's met4
# strip by the 1.34 um of cap2m.11.
set lower [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l $length ccov +90]
set upper [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 w 30 l $length]
set diode [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 4 nf 1 guard 1]
set trim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l $trimlength ccov +90]

load gomrail_bias_parts
foreach row {low middle high} y $rowy {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$arrayx + $column * $pitch}]
        place $lower xc${row}[expr {$column + 1}]_lower $x $y
        place $upper xc${row}[expr {$column + 1}]_upper [expr {$x - 2.0}] $y
    }
}
foreach index {1 2 3 4 5 6} y $fety {
    place $diode xd$index $fetx $y
}
if {$trimunits} {
    foreach index {1 2} y $trimy {
        place $trim xctrim$index $trimx $y
    }
}

# Paint over the flat copy so that the added metal merges with the generator's own.
flatten gomrail_bias
load gomrail_bias

# ROWS
# Each pair holds met3 (A), met4 (B) and met5 (C). A runs along the row on met3
# and drops to the band below, B climbs on met4 to the band above, and C climbs
# on met5. The upper units' B strips drop on met5 to the band below.
set left [expr {$arrayx - 18.745}]
set right [expr {$arrayx + ($columns - 1) * $pitch + 15.93}]
foreach y $rowy name {low middle high} {
    rect m3 [expr {$arrayx - 15.93}] [expr {$y - $half - 0.2}] $right [expr {$y + $half + 0.2}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$arrayx + $column * $pitch}]
        if {$name ne "high"} {
            rect m4 [expr {$x - 18.745}] [expr {$y + $half}] [expr {$x + 14.745}] [expr {$y + $half + 1.5}]
        }
        rect m5 [expr {$x - 18.265}] [expr {$y + $half - 0.5}] [expr {$x + 11.575}] [expr {$y + $half + 2.6}]
        if {$name ne "low"} {
            rect m5 [expr {$x + 13.255}] [expr {$y - $half - 2.6}] [expr {$x + 14.855}] [expr {$y - $half}]
        }
    }
}

# BANDS BETWEEN ROWS
# V13 between low and middle, VMID between middle and high: met3 and met4 of
# one net with via3, and met5 of the next net up.
foreach y [lrange $rowy 0 1] start [list 16.6 $left] {
    set top [expr {$y + $rise}]
    rect m3 $start [expr {$y + $half + 1.34}] $right [expr {$top - $half}]
    rect m4 $left [expr {$y + $half + 0.54}] $right [expr {$top - $half - 1.6}]
    rect via3 [expr {$start + 0.5}] [expr {$y + $half + 1.5}] [expr {$right - 0.5}] [expr {$top - $half - 1.8}]
    rect m5 $left [expr {$y + $half + 2.005}] $right [expr {$top - $half - 1.52}]
}

# VSS AND VDDH BANDS
set low [lindex $rowy 0]
set high [lindex $rowy 2]
rect m3 16.6 0.1 [expr {$width - 2.4}] [expr {$low - $half}]
rect m4 0.1 0.1 [expr {$width - 0.1}] [expr {$low - $half - 1.34}]
rect via3 16.8 0.4 [expr {$right - 0.5}] [expr {$low - $half - 1.6}]
rect m4 0.1 [expr {$high + $half + 1.34}] [expr {$width - 0.1}] $height
rect m5 0.1 [expr {$high + $half + 2.005}] [expr {$width - 0.1}] [expr {$height - 0.1}]
rect via4 [expr {$left + 0.5}] [expr {$high + $half + 2.4}] [expr {$right - 0.5}] [expr {$height - 0.5}]

# VSS GUARD RING
ring psd 0 0 $width $height 1.0
ring li 0.1 0.1 [expr {$width - 0.1}] [expr {$height - 0.1}] 0.8
ring m1 0 0 $width $height 1.0
ring psc 0.3 0.3 [expr {$width - 0.3}] [expr {$height - 0.3}] 0.4
ring mcon 0.3 0.3 [expr {$width - 0.3}] [expr {$height - 0.3}] 0.4
rect m2 1.5 0.1 $right 2.0
rect via1 1.7 0.25 [expr {$right - 0.2}] 0.75
rect via2 16.8 1.2 [expr {$right - 0.2}] 1.8
rect m2 1.5 [expr {$height - 0.9}] $right [expr {$height - 0.1}]
rect via1 1.7 [expr {$height - 0.75}] [expr {$right - 0.2}] [expr {$height - 0.25}]

# DIODE STRING
# Source and n-well on the west side, gate and drain on the east. Each
# junction is an L of met2 from one diode's drain pad to the source pad below.
foreach y $fety {
    rect li [expr {$fetx - 2.7}] [expr {$y - 1.0}] [expr {$fetx - 2.06}] [expr {$y + 1.0}]
    rect li [expr {$fetx + 1.9}] [expr {$y + 1.9}] [expr {$fetx + 2.23}] [expr {$y + 2.405}]
    rect li [expr {$fetx + 1.9}] [expr {$y - 2.405}] [expr {$fetx + 2.23}] [expr {$y - 1.9}]
    rect m1 [expr {$fetx - 2.35}] [expr {$y + 0.9}] [expr {$fetx - 1.95}] [expr {$y + 1.5}]
    rect via1 [expr {$fetx - 2.28}] [expr {$y + 1.07}] [expr {$fetx - 2.02}] [expr {$y + 1.33}]
    rect m1 [expr {$fetx + 1.95}] [expr {$y - 1.5}] [expr {$fetx + 2.35}] [expr {$y - 0.9}]
    rect via1 [expr {$fetx + 2.02}] [expr {$y - 1.33}] [expr {$fetx + 2.28}] [expr {$y - 1.07}]
}
foreach below [lrange $fety 0 end-1] above [lrange $fety 1 end] {
    rect m2 [expr {$fetx + 1.9}] [expr {$below + 0.95}] [expr {$fetx + 2.4}] [expr {$above - 0.95}]
    rect m2 [expr {$fetx - 2.4}] [expr {$below + 0.95}] [expr {$fetx + 2.4}] [expr {$below + 1.45}]
}

# VSS from xd1, VDDH to xd6
set first [lindex $fety 0]
set last [lindex $fety end]
rect m2 [expr {$fetx + 1.9}] 0.1 [expr {$fetx + 2.4}] [expr {$first - 0.95}]
rect m2 [expr {$fetx - 2.4}] [expr {$last + 0.95}] [expr {$fetx - 1.9}] [expr {$height - 1.4}]
rect m3 [expr {$fetx - 2.7}] [expr {$high + $half + 1.6}] [expr {$fetx - 0.3}] [expr {$height - 1.2}]
rect via2 [expr {$fetx - 2.35}] [expr {$height - 2.2}] [expr {$fetx - 1.95}] [expr {$height - 1.5}]
rect via3 [expr {$fetx - 1.5}] [expr {$high + $half + 1.9}] [expr {$fetx - 0.7}] [expr {$height - 1.6}]

# TAP SPINES
# The spines run down to the bottom edge on met3. V13 reaches its band on met4,
# under the V23 and VMID spines, and the V13 band's met3 starts east of the
# VMID spine. V23 drops from the met5 band through a met4 island that stays
# clear of the VMID met4. Stacked via3 and via4 gave no cuts, so the two sit
# side by side on the island.
proc tap {x y} {
    global fetx
    rect m2 [expr {$fetx + 2.4}] [expr {$y + 0.95}] [expr {$x + 1.2}] [expr {$y + 1.45}]
    rect via2 [expr {$x + 0.3}] [expr {$y + 1.0}] [expr {$x + 0.9}] [expr {$y + 1.4}]
}
set middle [lindex $rowy 1]
if {$portedge eq "bottom"} {
    set v13span [list 0 [expr {$low + $half + 3.84}]]
    set vmidspan [list 0 [expr {$high - $half}]]
    set v23span [list 0 [expr {$middle + $half + 3.9}]]
} else {
    set v13span [list [expr {$low + $half + 0.54}] $height]
    set vmidspan [list [expr {[lindex $fety 2] + 0.95}] $height]
    set v23span [list [expr {[lindex $fety 3] + 0.95}] $height]
}
rect m3 $v13x [lindex $v13span 0] [expr {$v13x + 1.2}] [lindex $v13span 1]
rect m4 [expr {$v13x - 0.1}] [expr {$low + $half + 0.54}] $left [expr {$middle - $half - 1.6}]
rect via3 [expr {$v13x + 0.2}] [expr {$low + $half + 0.84}] [expr {$v13x + 1.0}] [expr {$middle - $half - 1.9}]
tap $v13x [lindex $fety 1]
rect m3 $vmidx [lindex $vmidspan 0] [expr {$vmidx + 1.2}] [lindex $vmidspan 1]
tap $vmidx [lindex $fety 2]
rect m3 $v23x [lindex $v23span 0] [expr {$v23x + 1.2}] [lindex $v23span 1]
tap $v23x [lindex $fety 3]
rect m4 [expr {$v13x - 0.6}] [expr {$middle + $half + 1.7}] [expr {$v23x + 1.4}] [expr {$middle + $half + 3.9}]
rect via3 [expr {$v23x + 0.1}] [expr {$middle + $half + 2.1}] [expr {$v23x + 1.1}] [expr {$middle + $half + 3.5}]
rect m5 [expr {$v13x - 0.6}] [expr {$middle + $half + 1.8}] [expr {$v13x + 1.4}] [expr {$middle + $half + 3.9}]
rect m5 [expr {$v13x - 0.6}] [expr {$middle + $half + 2.005}] $left [expr {$high - $half - 1.52}]
rect via4 [expr {$v13x - 0.2}] [expr {$middle + $half + 2.25}] [expr {$v13x + 1.0}] [expr {$middle + $half + 3.45}]

# TRIM
# Both units share one VSS met3 plate that reaches the VSS band. Their met4
# plates join on the west and meet the VMID band, and no met5 crosses them.
if {$trimunits} {
    set trimtop [expr {[lindex $trimy 1] + $trimlength / 2.0 + 0.2}]
    rect m3 [expr {$trimx - 15.93}] 0.1 [expr {$trimx + 15.93}] $trimtop
    rect m4 [expr {$trimx - 15.535}] [expr {[lindex $trimy 0] - $trimlength / 2.0 + 0.2}] [expr {$trimx - 13.5}] [expr {[lindex $trimy 1] + $trimlength / 2.0 - 0.2}]
    rect m4 $right [expr {$middle + $half + 0.54}] [expr {$trimx + 11.115}] [expr {$high - $half - 1.6}]
}

# PORTS
if {$portedge eq "bottom"} {
    pin VDDH m5 1.5 [expr {$high + $half + 2.4}] [expr {$width - 1.5}] [expr {$height - 0.1}]
    pin VSS m4 16.6 0.1 [expr {$width - 0.1}] 1.1
    set piny [list 0 1.0]
} else {
    pin VDDH m4 1.5 [expr {$high + $half + 1.6}] [expr {$width - 1.5}] $height
    pin VSS m2 [expr {$vmidx + 2.0}] [expr {$height - 0.9}] $right [expr {$height - 0.1}]
    set piny [list [expr {$height - 1.0}] $height]
}
pin V13 m3 $v13x [lindex $piny 0] [expr {$v13x + 1.2}] [lindex $piny 1]
pin V23 m3 $v23x [lindex $piny 0] [expr {$v23x + 1.2}] [lindex $piny 1]
pin VMID m3 $vmidx [lindex $piny 0] [expr {$vmidx + 1.2}] [lindex $piny 1]

select top cell
gds write build/layout/gomrail_bias.gds
quit -noprompt
