load demo
box values 0 0 0 0

proc pin {name layer x1 y1 x2 y2 {port 0}} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    if {$port} {port make}
}

set left 10.0
set top [expr {$left * 4}]
pin VSS m5 $left 0 [expr {$left + 20.5}] 5 1
pin NODE m2 1 2 3 4
pin VDDH m4 $left 30 [expr {$left + 20.5}] $top 1
gds write build/layout/demo.gds
quit -noprompt
