source [file join $root scripts deck.tcl]
source [file join $root scripts model_decks.tcl]

set case_dir [file join $root tests cases]

# a project deck keeps its title first, then takes the corner's header and cells
set block [split [model_decks::project [file join $case_dir model_block.sp] $root /run/header.spice /run/cells.spice] "\n"]
check block_title {lindex $block 0} "block deck with an included part"
check block_header {lindex $block 1} ".include /run/header.spice"
check block_cells {lindex $block 2} ".include /run/cells.spice"
check block_inlined {expr {"v1 a 0 1" in $block && "r1 a 0 1k" in $block}} 1
check block_end {expr {[lsearch -exact $block .end] > [lsearch -exact $block "r1 a 0 1k"]}} 1
fails block_untitled {model_decks::project [file join $case_dir model_untitled.sp] $root h c} "*no title line*"
fails block_missing {model_decks::project [file join $case_dir no_such_deck.sp] $root h c} "*no such file*"

# with until, the body stops at the first line that starts with it and the deck prints its cpu time
set cut [split [model_decks::project [file join $case_dir model_block_control.sp] $root h c "* rerun"] "\n"]
check block_cut_kept {expr {[lsearch -exact $cut "print v(a)"] > [lsearch -exact $cut "op"]}} 1
check block_cut_dropped {expr {[lsearch -exact $cut "alter v1 2"] < 0 && [lsearch -exact $cut "* rerun at twice the voltage"] < 0}} 1
check block_cut_prints {llength [lsearch -all -exact $cut "print v(a)"]} 1
check block_cut_cpu {expr {[lsearch -glob $cut "echo cpu_s = *"] > [lsearch -exact $cut "print v(a)"]}} 1
check block_cut_end {lrange $cut end-1 end} {.endc .end}
fails block_cut_missing {model_decks::project [file join $case_dir model_block_control.sp] $root h c "* no such line"} "*has no line '\* no such line'*"

# the logic's requests, one string an edge; d0 = +1 picks vrefp in c1 p2 and d1 = 0 vcm in c2 p2
set text [deck::slurp [file join $case_dir model_sequence.txt]]
set states [model_decks::read_sequence $text 23]
check sequence_edges {llength $states} 24
check sequence_c0_p4 {lindex $states 14} 001111000010100011
check sequence_c1_p2_refp {string index [lindex $states 16] 7} 1
check sequence_c2_p2_refcm {string range [lindex $states 20] 7 9} 001
fails sequence_short {model_decks::read_sequence $text 30} "*24 edges, not 31*"
fails sequence_gap {model_decks::read_sequence [deck::slurp [file join $case_dir model_sequence_gap.txt]] 23} "*edge 10 follows 9*"
fails sequence_error {model_decks::read_sequence "edge 0 11 0 110001000110110110\nerror: strobe 0 has no decision" 0} "*no decision*"
fails sequence_decisions {model_decks::sequence $root [file join $root build] pq 5} "*not a string of p, z and n*"

# edge times: operation's clock up to the first held edge, then the hold
check edges_operation {lindex [model_decks::edge_times 16 40e-9 14 100e-9] 14} 580e-9 1e-18
check edges_held {lindex [model_decks::edge_times 16 40e-9 14 100e-9] 16} 780e-9 1e-18
check edges_count {llength [model_decks::edge_times 16 40e-9 14 100e-9]} 17

# switch drive: ch_cm (early) opens at the edge in 0.1 ns, track 0.76 ns later, and ch_out closes
# in 0.5 ns, its half swing 1.5 ns after track's
set two [list [string repeat 0 18] 110000000000000000 001000000000000000]
set lines [model_decks::group_sources $two {0 10e-9 20e-9} 3.3]
proc pwl_of {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq "vg_$name"} {
            regexp {pwl\((.*)\)} $line -> points
            return $points
        }
    }
    error "no source vg_$name"
}
check drive_early_off {lindex [pwl_of $lines ch_cm] 6} 20e-9 1e-18
check drive_early_off_edge {lindex [pwl_of $lines ch_cm] 8} 20.1e-9 1e-18
check drive_normal_off {lindex [pwl_of $lines track] 6} 20.76e-9 1e-18
check drive_on {lindex [pwl_of $lines ch_out] 2} 22.06e-9 1e-18
check drive_on_edge {lindex [pwl_of $lines ch_out] 4} 22.56e-9 1e-18
check drive_on_level {lindex [pwl_of $lines ch_out] 5} 3.3 1e-12
check drive_complement {lindex [pwl_of $lines track_b] 5} 0.0 1e-12
check drive_complement_after {lindex [pwl_of $lines track_b] 9} 3.3 1e-12
check drive_early_single {expr {[catch {pwl_of $lines ch_cm_b}] && ![catch {pwl_of $lines ch_out_b}]}} 1
check drive_strobe_low {expr {"vg_strobe strobe_s 0 0" in $lines}} 1
fails drive_unequal {model_decks::group_sources $two {0 10e-9} 3.3} "*against*"

# the same drive with the timing of a run: lead 1 ns, non-overlap 2 ns, edges 0.2 and 0.4 ns
set timed [model_decks::group_sources $two {0 10e-9 20e-9} 3.3 {lead 1e-9 nonoverlap 2e-9 off_edge 0.2e-9 on_edge 0.4e-9}]
check timed_early_off_edge {lindex [pwl_of $timed ch_cm] 8} 20.2e-9 1e-18
check timed_normal_off {lindex [pwl_of $timed track] 6} 21e-9 1e-18
check timed_on {lindex [pwl_of $timed ch_out] 2} 22.9e-9 1e-18
check timed_on_edge {lindex [pwl_of $timed ch_out] 4} 23.3e-9 1e-18

# timing run: track opens 0.8 ns after ch_cm, ch_out closes 1.5 ns after track has opened, and in
# the second transition ch_cm closes 1.1 ns after ch_out has opened, the smaller non-overlap
set timing_states {110000000000000000 001000000000000000 110000000000000000}
set timing [model_decks::read_timing [deck::slurp [file join $case_dir model_timing.log]] $timing_states]
check timing_lead {dict get $timing lead} 0.8e-9 1e-15
check timing_nonoverlap {dict get $timing nonoverlap} 1.1e-9 1e-15
check timing_off_edge {dict get $timing off_edge} [expr {0.4e-9 / 3 / 0.8}] 1e-15
check timing_on_edge {dict get $timing on_edge} 0.5e-9 1e-15
check timing_cpu {dict get $timing cpu} 3
set reversed [model_decks::read_timing [deck::slurp [file join $case_dir model_timing.log]] [lreverse $timing_states]]
check timing_reversed_nonoverlap {dict get $reversed nonoverlap} [expr {32.1e-9 - 31.0e-9}] 1e-15
fails timing_missing {model_decks::read_timing [deck::slurp [file join $case_dir model_timing_short.log]] $timing_states} "*p_2_track*"
fails timing_garbled {model_decks::read_timing [deck::slurp [file join $case_dir model_timing_garbled.log]] $timing_states} "*e_1_track*"
fails timing_no_lead {model_decks::read_timing [deck::slurp [file join $case_dir model_timing.log]] [lrange $timing_states 1 2]} "*no lead*"

# the auto-zero noise deck holds every group of the given state in the loop bench and runs .noise
set noise [split [model_decks::az_noise $root /run/header.spice /run/cells.spice 110001000110111010] "\n"]
check az_noise_title {lindex $noise 0} [lindex [split [deck::slurp [file join $root benches loop.sp]] "\n"] 0]
check az_noise_az_on {expr {"alter vs_az dc=1" in $noise && "alter vs_sense dc=1" in $noise && "alter vs_refresh dc=0" in $noise}} 1
check az_noise_no_strobe {lsearch -glob $noise "alter vs_strobe*"} -1
check az_noise_analysis {expr {[lsearch -exact $noise "noise v(azp,azn) vprp dec 20 1k 10g"] > [lsearch -exact $noise "alter vs_az dc=1"]}} 1
check az_noise_no_klu {lsearch -glob $noise "*klu*"} -1

# a transfer log: held residues, common mode, and the slopes of a run that reaches c9
set run [model_decks::read_transfer [deck::slurp [file join $case_dir model_transfer.log]] 11]
check transfer_held_count {llength [dict get $run held]} 11
check transfer_held_first {lindex [dict get $run held] 0} 0.9794588 1e-12
check transfer_held_last {lindex [dict get $run held] 10} 3.214391 1e-12
check transfer_rise {dict get $run rise} 1.458e8 1
check transfer_fall {dict get $run fall} -4.12e7 1
check transfer_cm {dict get $run cm} -6.123e-3 1e-12
check transfer_short_run {dict exists [model_decks::read_transfer [deck::slurp [file join $case_dir model_transfer.log]] 6] rise} 0
fails transfer_missing {model_decks::read_transfer [deck::slurp [file join $case_dir model_transfer_short.log]] 11} "*held_7 is missing*"
fails transfer_garbled {model_decks::read_transfer [deck::slurp [file join $case_dir model_transfer_garbled.log]] 11} "*held_4 has no number*"

# a transfer deck reads each held residue just before the edge that ends its p4
set edges [model_decks::edge_times 23 40e-9 14 100e-9]
set deck [split [model_decks::transfer $root /run/header.spice /run/cells.spice 0.5 pzn $states $edges 14 3.3] "\n"]
proc meas_time {deck name} {
    foreach line $deck {
        if {[regexp "^meas tran $name find out_diff at=(\\S+)\$" $line -> t]} {
            return $t
        }
    }
    error "no measure $name"
}
check transfer_deck_v0 {meas_time $deck held_0} [expr {[lindex $edges 15] - 0.2e-9}] 1e-18
check transfer_deck_v2 {meas_time $deck held_2} [expr {[lindex $edges 23] - 0.2e-9}] 1e-18
check transfer_deck_stop {expr {"tran 5n [lindex $edges end]" in $deck}} 1
check transfer_deck_input {expr {".param vin_diff=0.5 slow_on=0" in $deck}} 1
check transfer_deck_no_slope {lsearch -glob $deck "*slope_max*"} -1
set slow_deck [split [model_decks::transfer $root /run/header.spice /run/cells.spice 0.5 pzn $states $edges 14 3.3 bench 1.2 333.333e-9 1] "\n"]
check transfer_deck_slow {expr {".param vin_diff=0.5 slow_on=1" in $slow_deck}} 1
check transfer_deck_slow_title {string match "*, slow" [lindex $slow_deck 0]} 1
fails transfer_deck_edges {model_decks::transfer $root h n 0.5 pz $states $edges 14 3.3} "*do not end the p4 of decision 1*"

# request sources: the clock rises in 1 ns at each edge and falls half a clock later; track rises
# at the second edge, so its driver's input falls from dvdd 0.5 ns plus the delay after that edge
set rise [string replace [string repeat 0 18] 0 0 1]
set sources [model_decks::request_sources [list [string repeat 0 18] $rise] {20e-9 60e-9} 1.2 40e-9 1.4e-9]
proc source_points {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            regexp {pwl\((.*)\)} $line -> points
            return $points
        }
    }
    error "no source $name"
}
check request_clock_rise {lindex [source_points $sources vclk_src] 4} 21e-9 1e-18
check request_clock_high {lindex [source_points $sources vclk_src] 5} 1.2 1e-12
check request_clock_fall {lindex [source_points $sources vclk_src] 8} 41e-9 1e-18
check request_track_idle {lrange [source_points $sources vr_track] 0 1} {0 1.2}
check request_track_start {lindex [source_points $sources vr_track] 2} 61.9e-9 1e-18
check request_track_edge {lindex [source_points $sources vr_track] 4} 62e-9 1e-18
check request_track_low {lindex [source_points $sources vr_track] 5} 0.0 1e-12
check request_held {llength [source_points $sources vr_ch_cm]} 2
check request_all {llength [lsearch -all -glob $sources "vr_*"]} 18
check request_node {lindex [lsearch -inline -glob $sources "vr_strobe *"] 1} ctl_strobe_a
fails request_unequal {model_decks::request_sources [list $rise] {20e-9 60e-9} 1.2 40e-9 1.4e-9} "*against*"

# drive phase places the converter with its phase generator and reads its own outputs
set driven [split [model_decks::transfer $root /run/header.spice /run/cells.spice 0.5 pzn $states $edges 14 3.3 phase 1.2 40e-9] "\n"]
check transfer_phase_converter {expr {[lsearch -glob $driven "xconverter *"] >= 0}} 1
check transfer_phase_outputs {expr {"save xconverter.outp xconverter.outn vcm" in $driven}} 1
check transfer_phase_requests {llength [lsearch -all -glob $driven "vr_*"]} 18
check transfer_phase_no_gates {lsearch -glob $driven "vg_*"} -1
fails transfer_drive_unknown {model_decks::transfer $root h n 0.5 pzn $states $edges 14 3.3 ideal} "*neither bench nor phase*"

# one .param changed in place, the others kept; a name defined twice or not at all fails
set params ".param tph=41.6667n od=10m\n.param ramp_step=2m ramp_phases={0.26/ramp_step}\nvx a 0 ramp_step=1"
check set_param_changed {model_decks::set_param $params ramp_step 4m} ".param tph=41.6667n od=10m\n.param ramp_step=4m ramp_phases={0.26/ramp_step}\nvx a 0 ramp_step=1"
check set_param_first {model_decks::set_param $params tph 83.3333n} ".param tph=83.3333n od=10m\n.param ramp_step=2m ramp_phases={0.26/ramp_step}\nvx a 0 ramp_step=1"
fails set_param_missing {model_decks::set_param $params vhi 0.3} "*vhi 0 times*"
fails set_param_twice {model_decks::set_param ".param a=1\n.param a=2" a 3} "*a 2 times*"

# groups that change at an edge, with their new state, strobe left out
check changed_groups_edge {model_decks::changed_groups {100000000000000001 010000000000000000} 1} {track 0 ch_cm 1}
check changed_groups_none {model_decks::changed_groups {100000000000000001 100000000000000000} 1} {}
