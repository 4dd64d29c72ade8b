set ddn_stripes 10
set ddn_length 50.0
set ddn_width 0.45
set dup_stripes 5
set dup_length 40.0
set dup_width 0.85                    ;# two licon columns
set spacing 0.34
set bar 0.17
set contact_pitch 0.34
set ddn_pitch [expr {$ddn_width + 2 * $spacing + $bar}]
set strap_width 4.0
set strap_gap 0.6
set bus_width 5.0
set via_band 1.6
