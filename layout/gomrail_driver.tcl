load gomrail_driver
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 {port 0}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    if {$port} {port make}
}

# FLOORPLAN
set width 37.0
set height 271.0
set stackx 3.0                        ;# left edge of the pfet column
set pitch 0.54                        ;# finger pitch of the pfet generator
set rowpitch 6.18                     ;# row pitch of the pfet generator at w = 5 um
set gatex1 26.6
set gatex2 27.4
set resx 29.0
set resy 65.5

# PFET STACK
# Gate contacts alternate top and bottom at L = 0.25 um, so every gap between
# rows carries a met1 gate bar out to the gate column on the right.
proc pstack {name oy rows sourceside} {
    global stackx pitch rowpitch gatex1 gatex2
    set ox $stackx
    set wide [expr {1.14 + 40 * $pitch}]
    set tall [expr {0.48 + $rowpitch * $rows}]
    box values ${ox}um ${oy}um ${ox}um ${oy}um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w 5 l 0.25 nf 40 m $rows guard 1

    set left [list [expr {$ox + 0.6}] [expr {$ox + 10.0}]]
    set right [list [expr {$ox + 12.7}] [expr {$ox + 22.1}]]
    if {$sourceside eq "left"} {
        set sbus $left; set dbus $right; set tiex $ox
        set sx1 [expr {$ox - 0.3}]; set sx2 [expr {$ox + $wide - 0.3}]
    } else {
        set sbus $right; set dbus $left; set tiex [expr {$ox + $wide}]
        set sx1 [expr {$ox + 0.3}]; set sx2 [expr {$ox + $wide + 0.3}]
    }
    foreach bus [list $sbus $dbus] {
        rect m3 [lindex $bus 0] $oy [lindex $bus 1] [expr {$oy + $tall}]
    }

    for {set row 0} {$row < $rows} {incr row} {
        set yb [expr {$oy + 0.83 + $rowpitch * $row}]

        # source and drain bars
        rect m2 $sx1 [expr {$yb + 0.3}] $sx2 [expr {$yb + 2.2}]
        rect m2 [expr {$ox + 0.3}] [expr {$yb + 2.8}] [expr {$ox + $wide - 0.3}] [expr {$yb + 4.7}]
        for {set strip 0} {$strip <= 40} {incr strip} {
            set xs [expr {$ox + 0.57 + $pitch * $strip}]
            set ylow [expr {$yb + (($strip % 2) ? 3.0 : 0.5)}]
            rect m1 [expr {$xs - 0.18}] $ylow [expr {$xs + 0.18}] [expr {$ylow + 1.5}]
            rect via1 [expr {$xs - 0.13}] $ylow [expr {$xs + 0.13}] [expr {$ylow + 1.5}]
        }
        set xc [expr {([lindex $sbus 0] + [lindex $sbus 1]) / 2.0}]
        rect via2 [expr {$xc - 1.5}] [expr {$yb + 0.6}] [expr {$xc + 1.5}] [expr {$yb + 1.9}]
        set xc [expr {([lindex $dbus 0] + [lindex $dbus 1]) / 2.0}]
        rect via2 [expr {$xc - 1.5}] [expr {$yb + 3.1}] [expr {$xc + 1.5}] [expr {$yb + 4.4}]

        # n-tap ring to source
        rect m1 [expr {$tiex - 0.18}] [expr {$yb + 0.4}] [expr {$tiex + 0.18}] [expr {$yb + 2.1}]
        rect mcon [expr {$tiex - 0.085}] [expr {$yb + 0.45}] [expr {$tiex + 0.085}] [expr {$yb + 0.95}]
        rect via1 [expr {$tiex - 0.13}] [expr {$yb + 1.2}] [expr {$tiex + 0.13}] [expr {$yb + 2.0}]
    }

    # gate bars and column
    set x1 [expr {$ox + 0.6}]
    rect m1 $x1 [expr {$oy + 0.395}] $gatex2 [expr {$oy + 0.625}]
    for {set row 0} {$row < $rows - 1} {incr row} {
        set yt [expr {$oy + 0.83 + $rowpitch * $row + 5.0}]
        rect m1 $x1 [expr {$yt + 0.205}] $gatex2 [expr {$yt + 0.975}]
    }
    rect m1 $x1 [expr {$oy + $tall - 0.625}] $gatex2 [expr {$oy + $tall - 0.395}]
    rect m1 $gatex1 [expr {$oy + 0.395}] $gatex2 [expr {$oy + $tall - 0.395}]
    return [list $oy [expr {$oy + $tall}]]
}

lassign [pstack p3 22.0 6 left] p3y1 p3y2 ;# V13 gate, N2 source, DRV drain
lassign [pstack p2 66.56 10 right] p2y1 p2y2 ;# V23 gate, N1 source, N2 drain
lassign [pstack p1 130.84 1 left] p1y1 p1y2 ;# VRC gate, VDDH source, N1 drain

# stack joins
rect m3 [expr {$stackx + 12.7}] $p2y2 [expr {$stackx + 22.1}] $p1y1
rect m3 [expr {$stackx + 0.6}] $p3y2 [expr {$stackx + 10.0}] $p2y1

# COUPLING MIM
# Only field may lie under the MIM, because capm.10 forbids it straddling an
# edge of nwell, diff, tap, poly, li or met1. VDDH comes down from P1 on met4.
box values [expr {$stackx + 1.94}]um 2.5um [expr {$stackx + 1.94}]um 2.5um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cb w 17 l 17
rect m3 [expr {$stackx + 12.7}] 19.0 [expr {$stackx + 22.1}] $p3y1
rect m4 [expr {$stackx + 2.5}] 10.0 [expr {$stackx + 6.0}] [expr {$p1y2 + 3.5}]
rect via3 [expr {$stackx + 2.8}] [expr {$p1y1 + 1.3}] [expr {$stackx + 5.7}] [expr {$p1y1 + 4.7}]

# Stacked pair past P1: DRV on met3 and met5, VDDH on met4 between them.
# The lower unit's top-plate contact is cut to 90% and pushed west, so that the
# upper plate covers it whole (cap2m.8).
set pairx 19.9
set pairy [expr {$p1y2 + 17.5}]
# The generators place a cell by its lower left corner, a guarded fet 0.265 um
# further out.
box values [expr {$pairx - 15.93}]um [expr {$pairy - 15.2}]um [expr {$pairx - 15.93}]um [expr {$pairy - 15.2}]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc1 w 30 l 30 ccov +90
box values [expr {$pairx - 18.745}]um [expr {$pairy - 15.405}]um [expr {$pairx - 18.745}]um [expr {$pairy - 15.405}]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_2 cc2 w 30 l 30

# DRV spine on met5 from P3's drain bus to the pair. The stack onto the lower
# plate's met3 sits beside P1's buses and below the upper plate, clear of
# cap2m.11 (1.34 um from unrelated met4) and the wide-metal spacings.
set spinex1 18.3
set spinex2 22.7
rect m5 $spinex1 [expr {$p3y1 + 2.5}] $spinex2 $pairy
rect via3 [expr {$spinex1 + 0.6}] [expr {$p3y1 + 3.0}] [expr {$spinex2 - 0.6}] [expr {$p3y1 + 6.0}]
rect via4 [expr {$spinex1 + 0.6}] [expr {$p3y1 + 3.0}] [expr {$spinex2 - 0.6}] [expr {$p3y1 + 6.0}]
rect m3 27.0 [expr {$p1y2 - 1.3}] 31.0 [expr {$pairy - 14.0}]
rect via3 27.3 [expr {$p1y2 - 1.1}] 30.7 [expr {$p1y2 + 0.2}]
rect via4 27.3 [expr {$p1y2 - 1.1}] 30.7 [expr {$p1y2 + 0.2}]
rect m5 $spinex1 [expr {$p1y2 - 1.3}] 31.0 [expr {$p1y2 + 0.4}]

# GATE LIMITER
# Four fingers of 20 um beside P3, sources and n-well on DRV, drains on VSS,
# gates on P3's gate column (V13). Strips alternate source and drain.
set limx 31.6
set limy 40.0
box values [expr {$limx - 1.53}]um [expr {$limy - 10.83}]um [expr {$limx - 1.53}]um [expr {$limy - 10.83}]um
magic::gencell sky130::sky130_fd_pr__pfet_01v8 lim w 20 l 0.15 nf 4 guard 1
set half 10.0
set row3 [expr {$p3y1 + 0.83 + 3 * $rowpitch}]
rect m2 [expr {$limx - 1.8}] [expr {$limy + 0.3}] [expr {$limx + 1.2}] [expr {$limy + $half - 0.2}]
rect m2 [expr {$stackx + 22.0}] [expr {$row3 + 2.8}] [expr {$limx - 1.7}] [expr {$row3 + 4.7}]
rect m2 [expr {$limx - 1.2}] [expr {$limy - $half + 0.2}] [expr {$width - 0.6}] [expr {$limy - 0.3}]
for {set strip 0} {$strip <= 4} {incr strip} {
    set xs [expr {$limx - 0.96 + 0.48 * $strip}]
    if {$strip % 2} {
        rect via1 [expr {$xs - 0.13}] [expr {$limy - $half + 0.3}] [expr {$xs + 0.13}] [expr {$limy - 0.4}]
    } else {
        rect via1 [expr {$xs - 0.13}] [expr {$limy + 0.4}] [expr {$xs + 0.13}] [expr {$limy + $half - 0.3}]
    }
}
set tiex [expr {$limx - 1.53}]
rect m1 [expr {$tiex - 0.18}] [expr {$limy + 2.0}] [expr {$tiex + 0.18}] [expr {$limy + 4.0}]
rect mcon [expr {$tiex - 0.085}] [expr {$limy + 2.1}] [expr {$tiex + 0.085}] [expr {$limy + 3.9}]
rect via1 [expr {$tiex - 0.13}] [expr {$limy + 2.1}] [expr {$tiex + 0.13}] [expr {$limy + 3.9}]
rect m1 [expr {$width - 1.4}] [expr {$limy - 6.0}] [expr {$width - 0.5}] [expr {$limy - 4.0}]
rect via1 [expr {$width - 1.3}] [expr {$limy - 5.9}] [expr {$width - 0.7}] [expr {$limy - 4.1}]
rect m1 $gatex1 [expr {$limy + $half + 0.205}] [expr {$limx + 0.865}] [expr {$limy + $half + 0.435}]
rect m1 $gatex1 [expr {$limy - $half - 0.435}] [expr {$limx + 0.385}] [expr {$limy - $half - 0.205}]

# BLEEDER AND BIAS RESISTORS
# From the left they are xrn1a, xrn1b, xrb1, xrb2, xrn2a and xrn2b, with the
# outer ends at the bottom.
box values ${resx}um ${resy}um ${resx}um ${resy}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rbias w 0.35 l 53.5 nx 6 guard 1
proc padx {index} {
    global resx
    return [expr {$resx + 0.74 + 0.83 * $index}]
}

# junctions
foreach {index net} {0 NN1A 2 DRV 4 NN2A} {
    set x1 [expr {[padx $index] - 0.125}]
    set x2 [expr {[padx [expr {$index + 1}]] + 0.125}]
    set y1 [expr {$resy + 56.09}]
    rect m1 $x1 $y1 $x2 [expr {$y1 + 0.6}]
    if {$net ne "DRV"} {pin $net m1 $x1 $y1 $x2 [expr {$y1 + 0.6}]}
}

# The bleeder's upper ends meet DRV from the spine, down a stack at their junction.
set bx [expr {([padx 2] + [padx 3]) / 2.0}]
set by [expr {$resy + 56.39}]
rect via1 [expr {$bx - 0.3}] [expr {$by - 0.2}] [expr {$bx + 0.3}] [expr {$by + 0.2}]
rect via2 [expr {$bx - 0.3}] [expr {$by - 0.2}] [expr {$bx + 0.3}] [expr {$by + 0.2}]
rect via3 [expr {$bx - 0.3}] [expr {$by - 0.2}] [expr {$bx + 0.3}] [expr {$by + 0.2}]
rect m4 [expr {$spinex1 + 0.2}] [expr {$by - 0.8}] [expr {$bx + 0.3}] [expr {$by + 0.8}]
rect via4 [expr {$spinex1 + 0.4}] [expr {$by - 0.7}] [expr {$spinex2 - 0.4}] [expr {$by + 0.7}]

# both lower ends and the array ring to VSS
foreach index {2 3} {
    set xv [padx $index]
    rect m1 [expr {$xv - 0.125}] [expr {$resy - 0.15}] [expr {$xv + 0.125}] [expr {$resy + 1.0}]
    rect mcon [expr {$xv - 0.085}] [expr {$resy - 0.085}] [expr {$xv + 0.085}] [expr {$resy + 0.085}]
}
set xr [expr {$resx + 5.63}]
rect m1 [expr {$xr - 0.145}] [expr {$resy + 29.0}] [expr {$width - 0.1}] [expr {$resy + 30.0}]
rect mcon [expr {$xr - 0.085}] [expr {$resy + 29.2}] [expr {$xr + 0.085}] [expr {$resy + 29.8}]

# ROUTING BAND
# Four met2 tracks between P3 and P2 reach the lower resistor ends. The left
# pad takes the top track, so no track crosses another pad's drop.
proc track {index y x1} {
    global resy
    set xp [padx $index]
    rect m2 $x1 [expr {$y - 0.25}] [expr {$xp + 0.2}] [expr {$y + 0.25}]
    rect m2 [expr {$xp - 0.2}] [expr {$y - 0.25}] [expr {$xp + 0.2}] [expr {$resy + 1.65}]
    rect m1 [expr {$xp - 0.18}] [expr {$resy + 0.8}] [expr {$xp + 0.18}] [expr {$resy + 1.6}]
    rect via1 [expr {$xp - 0.13}] [expr {$resy + 0.8}] [expr {$xp + 0.13}] [expr {$resy + 1.6}]
}
track 0 64.5 [expr {$stackx + 13.0}] ;# N1
track 1 63.5 $gatex1                  ;# V23
track 4 61.5 [expr {$stackx + 1.0}]  ;# N2
track 5 60.5 $gatex1                  ;# V13

# track taps
rect m3 [expr {$stackx + 12.7}] 64.0 [expr {$stackx + 22.1}] $p2y1
rect via2 [expr {$stackx + 13.2}] 64.36 [expr {$stackx + 16.2}] 64.64
rect via2 [expr {$stackx + 1.2}] 61.36 [expr {$stackx + 4.2}] 61.64
rect m1 $gatex1 63.2 $gatex2 [expr {$p2y1 + 0.5}]
rect via1 [expr {$gatex1 + 0.1}] 63.37 [expr {$gatex2 - 0.1}] 63.63
rect m1 $gatex1 [expr {$p3y2 - 0.5}] $gatex2 60.8
rect via1 [expr {$gatex1 + 0.1}] 60.37 [expr {$gatex2 - 0.1}] 60.63

# HOLD GATE PAIR
# A second stacked pair past the first, DRV on met3 and met5 as before, HG on
# met4 between them. The plates of the two pairs join across the gap.
set holdy [expr {$pairy + 36.0}]
box values [expr {$pairx - 15.93}]um [expr {$holdy - 15.2}]um [expr {$pairx - 15.93}]um [expr {$holdy - 15.2}]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ch1 w 30 l 30 ccov +90
box values [expr {$pairx - 18.745}]um [expr {$holdy - 15.405}]um [expr {$pairx - 18.745}]um [expr {$holdy - 15.405}]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_2 ch2 w 30 l 30
rect m3 5.0 [expr {$pairy + 14.0}] 30.0 [expr {$holdy - 14.0}]
rect m5 5.0 [expr {$pairy + 14.0}] 30.0 [expr {$holdy - 14.0}]

# HOLD RESISTORS
# From the left xrb3 and xrb4 (DRV at the bottom), xrh1 and xrh2 (NH and VMID at
# the bottom), then xrg1 to xrg16 in series from HG at the bottom to VSS.
set hresx 1.5
set hresy [expr {$holdy + 19.0}]
box values ${hresx}um ${hresy}um ${hresx}um ${hresy}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rhold w 0.35 l 53.5 nx 20 guard 1
proc holdx {index} {
    global hresx
    return [expr {$hresx + 0.74 + 0.83 * $index}]
}
proc junction {index top} {
    global hresy
    set y [expr {$hresy + ($top ? 56.09 : 1.8)}]
    rect m1 [expr {[holdx $index] - 0.125}] $y [expr {[holdx [expr {$index + 1}]] + 0.125}] [expr {$y + 0.6}]
}
proc ringtie {index top} {
    global hresy
    set xv [holdx $index]
    if {$top} {
        rect m1 [expr {$xv - 0.125}] [expr {$hresy + 57.5}] [expr {$xv + 0.125}] [expr {$hresy + 58.94}]
        rect mcon [expr {$xv - 0.085}] [expr {$hresy + 58.705}] [expr {$xv + 0.085}] [expr {$hresy + 58.875}]
    } else {
        rect m1 [expr {$xv - 0.125}] [expr {$hresy - 0.15}] [expr {$xv + 0.125}] [expr {$hresy + 1.0}]
        rect mcon [expr {$xv - 0.085}] [expr {$hresy - 0.085}] [expr {$xv + 0.085}] [expr {$hresy + 0.085}]
    }
}
junction 0 0 ;# DRV
ringtie 0 1
ringtie 1 1
junction 2 1 ;# NNH
for {set index 4} {$index < 19} {incr index} {
    junction $index [expr {($index % 2) == 0}] ;# NG1 to NG15
}
ringtie 19 0
set xr [expr {$hresx + 17.25}]
rect m1 [expr {$xr - 0.145}] [expr {$hresy + 40.0}] [expr {$width - 0.1}] [expr {$hresy + 41.0}]
rect mcon [expr {$xr - 0.085}] [expr {$hresy + 40.2}] [expr {$xr + 0.085}] [expr {$hresy + 40.8}]

# bleeder junction down to the lower plate of the pair
set jy [expr {$hresy + 1.8}]
set sy [expr {$holdy + 16.3}]
rect m1 [expr {[holdx 0] - 0.04}] [expr {$sy - 0.2}] [expr {[holdx 1] + 0.03}] $jy
rect m2 [expr {[holdx 0] - 0.04}] [expr {$sy - 0.2}] [expr {[holdx 1] + 0.03}] [expr {$sy + 0.8}]
rect via1 [expr {[holdx 0] + 0.16}] [expr {$sy + 0.05}] [expr {[holdx 1] - 0.17}] [expr {$sy + 0.55}]
rect via2 [expr {[holdx 0] + 0.16}] [expr {$sy + 0.05}] [expr {[holdx 1] - 0.17}] [expr {$sy + 0.55}]
rect m3 [expr {[holdx 0] - 0.1}] [expr {$holdy + 14.0}] 5.0 [expr {$sy + 0.7}]

# Three met2 tracks under the array run right from the lower ends. The left pad
# takes the lowest track, so no track crosses another pad's drop.
proc holdtrack {index y x2} {
    global hresy
    set xp [holdx $index]
    rect m2 [expr {$xp - 0.2}] [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect m2 [expr {$xp - 0.2}] [expr {$y - 0.2}] [expr {$xp + 0.2}] [expr {$hresy + 1.65}]
    rect m1 [expr {$xp - 0.18}] [expr {$hresy + 0.8}] [expr {$xp + 0.18}] [expr {$hresy + 1.6}]
    rect via1 [expr {$xp - 0.13}] [expr {$hresy + 0.8}] [expr {$xp + 0.13}] [expr {$hresy + 1.6}]
}
set nhy [expr {$holdy + 17.5}]
set vmidy [expr {$holdy + 18.2}]
set hgy [expr {$holdy + 18.9}]
holdtrack 2 $nhy 22.5   ;# NH
holdtrack 3 $vmidy 24.9 ;# VMID
holdtrack 4 $hgy 31.4   ;# HG

# HG up from the track onto the pair's met4
rect m2 20.3 [expr {$hgy - 0.3}] 21.3 [expr {$hgy + 0.3}]
rect via2 20.4 [expr {$hgy - 0.2}] 21.2 [expr {$hgy + 0.2}]
rect via3 20.4 [expr {$hgy - 0.2}] 21.2 [expr {$hgy + 0.2}]
rect m4 20.3 [expr {$holdy + 14.0}] 21.3 [expr {$hgy + 0.3}]

# VMID pin on met4 at the driver's edge
rect m2 12.0 [expr {$vmidy - 0.3}] 13.0 [expr {$vmidy + 0.3}]
rect via2 12.1 [expr {$vmidy - 0.2}] 12.9 [expr {$vmidy + 0.2}]
rect via3 12.1 [expr {$vmidy - 0.2}] 12.9 [expr {$vmidy + 0.2}]
rect m4 1.0 [expr {$vmidy - 0.3}] 13.0 [expr {$vmidy + 0.3}]

# HOLD PULL-DOWN
# Two nf = 2 nfets, each in its own p-tap ring on VSS: xpdu on the left, xpdl
# on the right. The middle strip is the drain. The gate contacts alternate top
# and bottom at L = 0.25 um, so a met1 loop on the left joins them.
set pdy [expr {$holdy + 21.0}]
proc pulldown {name ox oy} {
    box values ${ox}um ${oy}um ${ox}um ${oy}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 4 l 0.25 nf 2 guard 1

    # gate loop
    rect m1 [expr {$ox + 0.695}] [expr {$oy - 0.55}] [expr {$ox + 0.985}] [expr {$oy + 0.625}]
    rect m1 [expr {$ox - 0.5}] [expr {$oy - 0.55}] [expr {$ox + 0.985}] [expr {$oy - 0.3}]
    rect m1 [expr {$ox - 0.5}] [expr {$oy - 0.55}] [expr {$ox - 0.1}] [expr {$oy + 5.55}]
    rect m1 [expr {$ox - 0.5}] [expr {$oy + 5.3}] [expr {$ox + 1.525}] [expr {$oy + 5.55}]
    rect m1 [expr {$ox + 1.235}] [expr {$oy + 4.945}] [expr {$ox + 1.525}] [expr {$oy + 5.55}]

    # sources low, drain high
    foreach strip {0.57 1.65} {
        set xs [expr {$ox + $strip}]
        rect m1 [expr {$xs - 0.18}] [expr {$oy + 1.0}] [expr {$xs + 0.18}] [expr {$oy + 2.2}]
        rect via1 [expr {$xs - 0.13}] [expr {$oy + 1.1}] [expr {$xs + 0.13}] [expr {$oy + 2.1}]
    }
    set xs [expr {$ox + 1.11}]
    rect m1 [expr {$xs - 0.18}] [expr {$oy + 3.1}] [expr {$xs + 0.18}] [expr {$oy + 4.5}]
    rect via1 [expr {$xs - 0.13}] [expr {$oy + 3.2}] [expr {$xs + 0.13}] [expr {$oy + 4.4}]
    rect m2 [expr {$ox + 0.8}] [expr {$oy + 3.05}] [expr {$ox + 1.45}] [expr {$oy + 4.55}]

    # ring tie on the right
    rect m1 [expr {$ox + 2.075}] [expr {$oy + 0.9}] [expr {$ox + 2.6}] [expr {$oy + 4.6}]
    rect mcon [expr {$ox + 2.135}] [expr {$oy + 1.0}] [expr {$ox + 2.305}] [expr {$oy + 4.5}]
}
set pdux 25.0
set pdlx 31.5
pulldown pdu $pdux $pdy
pulldown pdl $pdlx $pdy
rect m1 [expr {$pdux - 0.5}] [expr {$vmidy - 0.3}] [expr {$pdux - 0.1}] $pdy
rect via1 [expr {$pdux - 0.43}] [expr {$vmidy - 0.13}] [expr {$pdux - 0.17}] [expr {$vmidy + 0.13}]
rect m1 [expr {$pdlx - 0.5}] [expr {$hgy - 0.3}] [expr {$pdlx - 0.1}] $pdy
rect via1 [expr {$pdlx - 0.43}] [expr {$hgy - 0.13}] [expr {$pdlx - 0.17}] [expr {$hgy + 0.13}]

# NH from its track to xpdu's sources and xpdl's drain on met3
rect m2 [expr {$pdux + 0.3}] [expr {$pdy + 0.95}] [expr {$pdux + 1.95}] [expr {$pdy + 2.25}]
rect via2 [expr {$pdux + 0.45}] [expr {$pdy + 1.2}] [expr {$pdux + 1.8}] [expr {$pdy + 2.0}]
rect via2 [expr {$pdlx + 0.9}] [expr {$pdy + 3.3}] [expr {$pdlx + 1.35}] [expr {$pdy + 4.3}]
rect via2 21.95 [expr {$nhy - 0.15}] 22.45 [expr {$nhy + 0.15}]
rect m3 21.9 [expr {$nhy - 0.3}] 22.5 [expr {$pdy + 2.1}]
rect m3 21.9 [expr {$pdy + 1.1}] [expr {$pdlx + 1.45}] [expr {$pdy + 2.1}]
rect m3 [expr {$pdlx + 0.8}] [expr {$pdy + 1.1}] [expr {$pdlx + 1.45}] [expr {$pdy + 4.55}]

# VSS on xpdl's sources and both ring ties, out to the guard ring
rect m2 [expr {$pdux + 2.05}] [expr {$pdy + 3.2}] [expr {$pdlx - 1.0}] [expr {$pdy + 3.9}]
rect via1 [expr {$pdux + 2.2}] [expr {$pdy + 3.35}] [expr {$pdux + 2.46}] [expr {$pdy + 3.75}]
rect m2 [expr {$pdlx - 1.5}] [expr {$pdy + 0.95}] [expr {$pdlx - 1.0}] [expr {$pdy + 3.9}]
rect m2 [expr {$pdlx - 1.5}] [expr {$pdy + 0.95}] [expr {$pdlx + 2.55}] [expr {$pdy + 2.25}]
rect via1 [expr {$pdlx + 2.2}] [expr {$pdy + 1.1}] [expr {$pdlx + 2.46}] [expr {$pdy + 2.1}]
rect m1 [expr {$pdlx + 2.075}] [expr {$pdy + 0.9}] [expr {$width - 0.5}] [expr {$pdy + 2.3}]

# NR1 pin on met4 over xpdu's drain
rect via2 [expr {$pdux + 0.9}] [expr {$pdy + 3.3}] [expr {$pdux + 1.35}] [expr {$pdy + 4.3}]
rect via3 [expr {$pdux + 0.9}] [expr {$pdy + 3.3}] [expr {$pdux + 1.35}] [expr {$pdy + 4.3}]
rect m4 [expr {$pdux + 0.3}] [expr {$pdy + 2.9}] [expr {$pdux + 2.0}] [expr {$pdy + 4.7}]

# RESET DIODE
# p+ on VSS in its own n-well on HG. The generator's cathode ring is li only, so
# a met1 strip with contacts runs up its left side from the HG track.
set dx 24.0
set dy [expr {$holdy + 31.0}]
box values ${dx}um ${dy}um ${dx}um ${dy}um
magic::gencell sky130::sky130_fd_pr__diode_pd2nw_05v5 dh w 10 l 10 guard 1
rect m1 [expr {$dx - 0.3}] [expr {$hgy - 0.3}] [expr {$dx + 0.13}] [expr {$dy + 10.0}]
rect via1 [expr {$dx - 0.25}] [expr {$hgy - 0.13}] [expr {$dx + 0.01}] [expr {$hgy + 0.13}]
rect mcon [expr {$dx - 0.085}] [expr {$dy + 1.0}] [expr {$dx + 0.085}] [expr {$dy + 10.0}]
rect m1 [expr {$dx + 10.3}] [expr {$dy + 4.5}] [expr {$width - 0.5}] [expr {$dy + 6.0}]
rect mcon [expr {$dx + 11.455}] [expr {$dy + 4.6}] [expr {$dx + 11.625}] [expr {$dy + 5.9}]

# GUARD RING
proc frame {layer inset band} {
    global width height
    set a $inset
    set b [expr {$inset + $band}]
    rect $layer $a $a [expr {$width - $a}] $b
    rect $layer $a [expr {$height - $b}] [expr {$width - $a}] [expr {$height - $a}]
    rect $layer $a $a $b [expr {$height - $a}]
    rect $layer [expr {$width - $b}] $a [expr {$width - $a}] [expr {$height - $a}]
}
frame psd 0 1.0
frame psc 0.2 0.17
frame li 0.1 0.8
frame m1 0.5 0.4
frame mcon 0.6 0.17

# PORTS
pin VDDH m3 [expr {$stackx + 1.0}] [expr {$p1y1 + 1.0}] [expr {$stackx + 2.0}] [expr {$p1y1 + 2.0}] 1
pin VRC m1 $gatex1 [expr {$p1y1 + 2.0}] $gatex2 [expr {$p1y1 + 3.0}] 1
pin V23 m1 $gatex1 [expr {$p2y1 + 30.0}] $gatex2 [expr {$p2y1 + 31.0}] 1
pin V13 m1 $gatex1 [expr {$p3y1 + 18.0}] $gatex2 [expr {$p3y1 + 19.0}] 1
pin DRV m3 [expr {$stackx + 16.0}] [expr {$p3y1 + 1.0}] [expr {$stackx + 17.0}] [expr {$p3y1 + 2.0}] 1
pin VSS m1 [expr {$width - 0.9}] 60.0 [expr {$width - 0.5}] 61.0 1

pin VMID m4 2.0 [expr {$vmidy - 0.3}] 3.0 [expr {$vmidy + 0.3}] 1
pin NR1 m4 [expr {$pdux + 0.5}] [expr {$pdy + 3.1}] [expr {$pdux + 1.8}] [expr {$pdy + 4.5}] 1

# probed inner nets
pin N1 m3 [expr {$stackx + 16.0}] [expr {$p2y2 + 0.5}] [expr {$stackx + 17.0}] [expr {$p2y2 + 1.5}]
pin N2 m3 [expr {$stackx + 4.0}] [expr {$p3y2 + 3.0}] [expr {$stackx + 5.0}] [expr {$p3y2 + 4.0}]

select top cell
gds write build/layout/gomrail_driver.gds
quit -noprompt
