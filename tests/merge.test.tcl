source [file join [file dirname [info script]] .. layout merge_fingers.tcl]

# two fingers on the same nets, one of them turned, a third of another length, and a capacitor
set merge_text [join {
    ".subckt pair d g s b"
    "X1 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0"
    "X2 s g d b sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=10u l=1u pre_layout=0"
    "X3 d g s b sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=2u pre_layout=0"
    "Cw0 d s 1.5e-15"
    ".ends pair"} "\n"]
set merged [split [merge::netlist $merge_text] "\n"]
check merge_devices {llength [lsearch -all -regexp $merged {^X}]} 2
check merge_first {lindex $merged 1} "X1 d g s b sg13_hv_nmos w=20u l=1u ng=2 ad=6p as=5p pd=16u ps=14u pre_layout=0"
check merge_other_length {lindex $merged 2} "X3 d g s b sg13_hv_nmos w=10u l=2u ng=1 ad=1p as=1p pd=4u ps=4u pre_layout=0"
check merge_capacitor {lindex $merged 3} "Cw0 d s 1.5e-15"
check merge_number_meg {merge::number 2meg} 2000000.0
check merge_number_femto {merge::number 3f} 3e-15 1e-24
fails merge_garbled_word {merge::netlist "X1 d g s b sg13_hv_nmos w=10u l=1u junk"} "*unexpected word*"
fails merge_garbled_number {merge::netlist "X1 d g s b sg13_hv_nmos w=10q l=1u"} "*no number*"
fails merge_no_length {merge::netlist "X1 d g s b sg13_hv_nmos w=10u"} "*has no l*"
