proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# The generators draw each cell centred on its origin.
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify $name
    select clear
    select cell $name
    move e ${x}um
    move n ${y}um
    select clear
}

# Magic cuts mcon up to the edge of its area, so met1 is grown around it.
proc mcon {x0 y0 x1 y1} {
    rect mcon $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name center $layer
    port make
}

# STRIPES
set ddn_stripes 52
set ddn_length 58.0
set ddn_width 0.45                    ;# one licon column
set dup_stripes 27
set dup_length 58.0
set dup_width 0.85                    ;# two licon columns against the p+ contacts' 585 Ohm
set spacing 0.34                      ;# stripe to bar, the generator's own
set bar 0.17                          ;# tap bar between stripes, one licon wide
set contact_pitch 0.34                ;# licon and mcon pitch of the generator
set ddn_pitch [expr {$ddn_width + 2 * $spacing + $bar}]
set dup_pitch [expr {$dup_width + 2 * $spacing + $bar}]

# STRAPS AND BUSES
set strap_width 4.0
set strap_gap 0.6
set bus_width 5.0
set via_band 1.6                      ;# via1 and via3 along the lower edge of a strap, via2 along the upper

# FLOORPLAN
set ddn_half [expr {($ddn_stripes * $ddn_pitch + $bar) / 2.0}]
set dup_half [expr {($dup_stripes * $dup_pitch + $bar) / 2.0}]
set half [expr {max($ddn_half, $dup_half)}]
set core_left [expr {$bus_width + 1.0}]
set center [expr {$core_left + $half}]
set right [expr {$center + $half + 1.0}]
set width [expr {$right + $bus_width}]
set ddn_y [expr {1.0 + $ddn_length / 2.0}]
set latch_y0 [expr {$ddn_y + $ddn_length / 2.0 + 2.5}]
set latch_y1 [expr {$latch_y0 + 3.0}]
set dup_y [expr {$latch_y1 + 2.5 + $dup_length / 2.0}]
set height [expr {$dup_y + $dup_length / 2.0 + 2.0}]

# DEVICES
set ddn [magic::gencell_makecell sky130::sky130_fd_pr__diode_pw2nd_05v5 \
    w $ddn_width l $ddn_length nx $ddn_stripes doverlap 1]
set dup [magic::gencell_makecell sky130::sky130_fd_pr__diode_pd2nw_05v5 \
    w $dup_width l $dup_length nx $dup_stripes doverlap 1 guard 1]

load gomrail_pad_parts
place $ddn xddn $center $ddn_y
place $dup xdup $center $dup_y

# The tiled generators give their cells a boundary far off the device, which
# would set the outline, so the wiring is painted over a flat copy.
flatten gomrail_pad
load gomrail_pad

# The generators leave the tap bars and rings on li alone, so every bar gets
# its own mcon and met1 along its whole length here.
proc bars {count pitch center y length} {
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$center + ($index - $count / 2.0) * $pitch}]
        mcon [expr {$x - 0.115}] [expr {$y - $length / 2.0}] [expr {$x + 0.115}] [expr {$y + $length / 2.0}]
    }
}
bars $ddn_stripes $ddn_pitch $center $ddn_y $ddn_length
bars $dup_stripes $dup_pitch $center $dup_y $dup_length

# Straps alternate between the stripes' net (PAD, to the left bus) and the
# bars' net (to the right bus), starting with PAD at the bottom.
proc straps {count width pitch center y length} {
    global strap_width strap_gap via_band bus_width right
    set number [expr {int(($length + $strap_gap) / ($strap_width + $strap_gap))}]
    set bottom [expr {$y - ($number * ($strap_width + $strap_gap) - $strap_gap) / 2.0}]
    for {set strap 0} {$strap < $number} {incr strap} {
        set y0 [expr {$bottom + $strap * ($strap_width + $strap_gap)}]
        set y1 [expr {$y0 + $strap_width}]
        if {$strap % 2 == 0} {
            set x0 0.0
            set x1 [expr {$right - $strap_gap}]
        } else {
            set x0 [expr {$bus_width + $strap_gap}]
            set x1 [expr {$right + $bus_width}]
        }
        set v0 [expr {$y0 + 0.2}]
        set v1 [expr {$y0 + $via_band}]
        foreach layer {m2 m3 m4} {
            rect $layer $x0 $y0 $x1 $y1
        }
        rect via2 [expr {$bus_width + $strap_gap + 0.2}] [expr {$y0 + $via_band + 0.2}] \
            [expr {$right - $strap_gap - 0.2}] [expr {$y1 - 0.2}]
        rect via3 [expr {$bus_width + $strap_gap + 0.2}] $v0 [expr {$right - $strap_gap - 0.2}] $v1
        if {$strap % 2 == 0} {
            for {set index 0} {$index < $count} {incr index} {
                set x [expr {$center + ($index - ($count - 1) / 2.0) * $pitch}]
                set metal [expr {($width - 0.06) / 2.0}]
                rect via1 [expr {$x - $metal}] $v0 [expr {$x + $metal}] $v1
            }
        } else {
            for {set index 0} {$index <= $count} {incr index} {
                set x [expr {$center + ($index - $count / 2.0) * $pitch}]
                rect via1 [expr {$x - 0.13}] $v0 [expr {$x + 0.13}] $v1
            }
        }
    }
}
straps $ddn_stripes $ddn_width $ddn_pitch $center $ddn_y $ddn_length
straps $dup_stripes $dup_width $dup_pitch $center $dup_y $dup_length

# LATCH-UP BAR
# An n-well bar on VDDH between the two diodes collects the electrons that DDN
# injects into the substrate before they reach DUP's well.
set tap_x0 [expr {$center - $ddn_half}]
set tap_x1 [expr {$right + $bus_width - 0.5}]
rect nwell $tap_x0 $latch_y0 $tap_x1 $latch_y1
rect nsd [expr {$tap_x0 + 0.4}] [expr {$latch_y0 + 0.4}] [expr {$tap_x1 - 0.4}] [expr {$latch_y1 - 0.4}]
rect li [expr {$tap_x0 + 0.4}] [expr {$latch_y0 + 0.6}] [expr {$tap_x1 - 0.4}] [expr {$latch_y1 - 0.6}]
rect nsc [expr {$tap_x0 + 0.6}] [expr {$latch_y0 + 0.7}] [expr {$tap_x1 - 0.6}] [expr {$latch_y1 - 0.7}]
mcon [expr {$right - 1.0}] [expr {$latch_y0 + 0.7}] [expr {$tap_x1 - 0.6}] [expr {$latch_y1 - 0.7}]
rect via1 [expr {$right + 0.3}] [expr {$latch_y0 + 0.7}] [expr {$tap_x1 - 0.6}] [expr {$latch_y1 - 0.7}]

# DUP GUARD TO VSS
# The p+ ring's left side drops on met1 to DDN's top ring side, crossing the
# latch-up bar's li where it has no contacts. Its contacts on the ring start over
# DDN's second bar, so that their li ends where a bar's does (li.3).
set guard_x [expr {$center - $dup_half - 0.605}]
set land_x [expr {$center - ($ddn_stripes / 2.0 - 1) * $ddn_pitch}]
set ring_y [expr {$ddn_y + $ddn_length / 2.0 + $spacing + $bar / 2.0}]
mcon [expr {$guard_x - 0.115}] [expr {$dup_y - $dup_length / 2.0}] \
    [expr {$guard_x + 0.115}] [expr {$dup_y + $dup_length / 2.0}]
rect m1 [expr {$guard_x - 0.2}] [expr {$ring_y - 0.2}] [expr {$guard_x + 0.2}] [expr {$dup_y - $dup_length / 2.0}]
rect m1 [expr {$land_x - 0.2}] [expr {$ring_y - 0.2}] [expr {$guard_x + 0.2}] [expr {$ring_y + 0.2}]
mcon [expr {$land_x - 0.115}] [expr {$ring_y - 0.115}] [expr {$land_x + 4.0}] [expr {$ring_y + 0.115}]

# BUSES
# via2 and via3 share no area, so that no cut is stacked on another.
proc bus {x0 y0 x1 y1} {
    foreach layer {m2 m3 m4} {
        rect $layer $x0 $y0 $x1 $y1
    }
    set middle [expr {($x0 + $x1) / 2.0}]
    rect via2 [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$middle - 0.2}] [expr {$y1 - 0.3}]
    rect via3 [expr {$middle + 0.2}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
}
set split [expr {($latch_y0 + $ddn_y + $ddn_length / 2.0) / 2.0}]
bus 0.0 0.0 $bus_width $height
bus $right 0.0 $width [expr {$split - 0.4}]
bus $right [expr {$split + 0.4}] $width $height

# PINS
pin PAD m4 0.5 1.0 [expr {$bus_width - 0.5}] [expr {$height - 1.0}]
pin VDDH m4 [expr {$right + 0.5}] [expr {$split + 1.0}] [expr {$width - 0.5}] [expr {$height - 1.0}]
pin VSS m4 [expr {$right + 0.5}] 1.0 [expr {$width - 0.5}] [expr {$split - 1.0}]

gds write build/layout/gomrail_pad.gds
quit -noprompt
