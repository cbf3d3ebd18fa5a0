source [file join [file dirname [info script]] .. scripts spectrum.tcl]

# a sine on bin 5 and a tenth of it on bin 12 of 64 points
set record {}
for {set k 0} {$k < 64} {incr k} {
    lappend record [expr {3.0 + sin(2 * acos(-1) * 5 * $k / 64) + 0.1 * cos(2 * acos(-1) * 12 * $k / 64)}]
}
set bins [spectrum::bins_db $record]
check spectrum_bins {llength $bins} 33
check spectrum_peak {lsearch -exact $bins 0.0} 5
check spectrum_second {lindex $bins 12} -20.0 1e-6
check spectrum_dc_removed {expr {[lindex $bins 0] < -200}} 1
check spectrum_empty_bin {expr {[lindex $bins 7] < -200}} 1
set swapped {}
for {set k 0} {$k < 64} {incr k} {
    lappend swapped [expr {0.1 * sin(2 * acos(-1) * 5 * $k / 64) + cos(2 * acos(-1) * 12 * $k / 64)}]
}
check spectrum_peak_swapped {lsearch -exact [spectrum::bins_db $swapped] 0.0} 12
check spectrum_second_swapped {lindex [spectrum::bins_db $swapped] 5} -20.0 1e-6
fails spectrum_not_power_of_two {spectrum::bins_db [lrepeat 48 1.0]} "*no power of two*"
fails spectrum_garbled {spectrum::bins_db [list 1 2 x 4]} "*no number*"
fails spectrum_flat {spectrum::bins_db [lrepeat 16 2.0]} "*no signal*"
