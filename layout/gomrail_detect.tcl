proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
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
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name n $layer
}

# DEVICES
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 42.8]
set capacitor [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 24]
set diode [magic::gencell_makecell sky130::sky130_fd_pr__diode_pd2nw_05v5 w 20 l 20 guard 0]
set limiter [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 4 guard 1]

load gomrail_detect_parts
# The tops stay where the 53.5 um segments had them.
place $resistor xr1 6.0 37.35 ;# VDDH on top
place $resistor xr2 3.0 37.35 ;# VRC on top
place $capacitor xc1 25.5 16.0
place $capacitor xc2 25.5 42.4
place $diode xdr 56.0 42.0
place $limiter xlp1 52.0 15.0
place $limiter xlp2 60.0 15.0

# Paint over the flat copy so that the added taps merge with the generator's own.
flatten gomrail_detect
load gomrail_detect

# VSS GUARD RING
set width 69.8
set height 66.5
ring psd 0 0 $width $height 1.0
ring li 0.1 0.1 [expr {$width - 0.1}] [expr {$height - 0.1}] 0.8
ring m1 0 0 $width $height 1.0
ring psc 0.3 0.3 [expr {$width - 0.3}] [expr {$height - 0.3}] 0.4
ring mcon 0.3 0.3 [expr {$width - 0.3}] [expr {$height - 0.3}] 0.4

# DIODE CATHODE RING
# The generator's ring is li only, so it is widened outward to carry metal.
rect nwell 44.2 30.2 67.8 53.8
ring nsd 44.5 30.5 67.5 53.5 1.16
ring li 44.5 30.5 67.5 53.5 1.16
ring m1 44.5 30.5 67.5 53.5 1.16
ring nsc 44.8 30.8 67.2 53.2 0.86
ring mcon 44.86 30.86 67.14 53.14 0.74

# NR1
# Out to the cell's edge on met3, for the driver's hold
rect m1 2.6 14.3 6.4 15.5
rect via1 4.3 14.5 4.75 15.3
rect m2 0.2 14.3 4.9 15.5
rect via2 0.4 14.5 1.6 15.3
rect m3 0.2 14.3 1.8 15.5

# VDDH
rect m1 5.6 58.7 6.4 64.5
rect m1 5.6 62.5 66.0 64.5
rect m1 61.0 52.34 66.0 64.5

# VRC
rect m4 15.0 27.0 35.0 31.0
rect m4 15.0 53.6 35.0 59.0
rect via3 15.2 55.8 34.8 58.8
rect via2 15.2 55.8 34.8 58.8
rect m1 2.6 58.7 3.4 60.7
rect via1 2.75 58.85 3.25 60.55
rect m2 2.5 55.6 3.5 60.8
rect m2 2.5 55.6 60.0 59.0
rect m2 47.0 38.0 59.0 59.0
rect via1 47.5 38.5 58.5 51.5

# VSS PLATES
# The plates drop to the ring below the lower MIM, which keeps li and metal1 clear of both (capm.10).
rect m3 9.57 28.2 41.43 30.2
rect m3 9.57 0.1 41.43 3.8
rect m2 9.57 0.1 41.43 2.8
rect via2 9.8 1.4 41.2 2.6
rect via1 9.8 0.25 41.2 0.75

# P1 LIMITER
# Strips alternate source and drain. Sources join on a met2 bar above the
# middle with the n-tap ring, drains on one below, and the gates reach the
# drain bar from the right.
proc limiter {cx cy} {
    rect m2 [expr {$cx - 1.8}] [expr {$cy + 0.3}] [expr {$cx + 1.2}] [expr {$cy + 2.3}]
    rect m2 [expr {$cx - 1.2}] [expr {$cy - 2.3}] [expr {$cx + 2.5}] [expr {$cy - 0.3}]
    for {set strip 0} {$strip <= 4} {incr strip} {
        set xs [expr {$cx - 0.96 + 0.48 * $strip}]
        if {$strip % 2} {
            rect via1 [expr {$xs - 0.13}] [expr {$cy - 2.2}] [expr {$xs + 0.13}] [expr {$cy - 0.4}]
        } else {
            rect via1 [expr {$xs - 0.13}] [expr {$cy + 0.4}] [expr {$xs + 0.13}] [expr {$cy + 2.2}]
        }
    }
    rect m1 [expr {$cx - 1.71}] [expr {$cy + 0.5}] [expr {$cx - 1.35}] [expr {$cy + 2.1}]
    rect mcon [expr {$cx - 1.615}] [expr {$cy + 0.6}] [expr {$cx - 1.445}] [expr {$cy + 2.0}]
    rect via1 [expr {$cx - 1.66}] [expr {$cy + 0.6}] [expr {$cx - 1.4}] [expr {$cy + 2.0}]
    rect m1 [expr {$cx - 0.385}] [expr {$cy + 2.705}] [expr {$cx + 2.4}] [expr {$cy + 2.935}]
    rect m1 [expr {$cx - 0.865}] [expr {$cy - 2.935}] [expr {$cx + 2.4}] [expr {$cy - 2.705}]
    rect m1 [expr {$cx + 2.1}] [expr {$cy - 2.935}] [expr {$cx + 2.4}] [expr {$cy + 2.935}]
    rect via1 [expr {$cx + 2.12}] [expr {$cy - 2.2}] [expr {$cx + 2.38}] [expr {$cy - 0.4}]
}
limiter 52.0 15.0
limiter 60.0 15.0

# xlp1 source up to the diode's cathode ring (VDDH)
rect m2 47.5 15.3 50.2 17.3
rect m2 47.5 15.3 48.1 31.6
rect via1 47.55 30.7 48.05 31.5

# NL
rect m2 53.2 12.7 56.0 14.7
rect m2 55.5 12.7 56.0 17.3
rect m2 55.5 15.3 58.2 17.3

# xlp2 drain up to VRC
rect m2 62.5 12.7 63.2 14.7
rect m2 62.7 12.7 63.2 38.5
rect m2 58.5 38.0 63.2 38.5

# PINS
pin VDDH m1 30.0 63.0 31.0 64.0
pin VRC m2 40.0 56.0 41.0 58.0
pin VSS m1 0.75 20.0 0.95 21.0
pin NR1 m3 0.4 14.5 1.6 15.3

gds write build/layout/gomrail_detect.gds
quit -noprompt
