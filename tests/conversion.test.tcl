source [file join $root scripts deck.tcl]
source [file join $root scripts conversion.tcl]

set case_dir [file join $root tests cases]

# nominal vcm and Vref of the bench sources
check nominal_project {conversion::nominal $root} {1.65 1.0}
check nominal_swapped {conversion::nominal [file join $case_dir sources_swapped]} {1.7 -1.0}
fails nominal_garbled {conversion::nominal [file join $case_dir sources_garbled]} "*no value of vcm_dc*"
fails nominal_missing {conversion::nominal [file join $case_dir no_such_folder]} "*no such file*"
