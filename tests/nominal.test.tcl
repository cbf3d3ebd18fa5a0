set case_dir [file join $root tests cases]

# nominal vcm and Vref of the bench sources
check nominal_project {measure::nominal $root} {1.65 1.0}
check nominal_swapped {measure::nominal [file join $case_dir sources_swapped]} {1.7 -1.0}
fails nominal_garbled {measure::nominal [file join $case_dir sources_garbled]} "*no value of vcm_dc*"
fails nominal_missing {measure::nominal [file join $case_dir no_such_folder]} "*no such file*"
