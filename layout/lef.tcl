# Abstract of a drawn cell: its pins and everything else as obstruction
set cell $::env(CELL)
if {![file exists build/layout/$cell.gds]} {
    puts stderr "lef: no build/layout/$cell.gds"
    exit 1
}
gds read build/layout/$cell.gds
load $cell
select top cell

# PIN ROLES
foreach name {VDDH VSS} use {power ground} {
    if {![catch {port $name index}]} {
        port $name use $use
        port $name class inout
    }
}
if {![catch {port PAD index}]} {
    port PAD use signal
    port PAD class inout
}

file mkdir build/lef
lef write build/lef/$cell.lef -hide
quit -noprompt
