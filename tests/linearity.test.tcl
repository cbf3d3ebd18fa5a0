source [file join $root scripts linearity.tcl]

# quantizers over a 64 point a code ramp of 1024 codes
proc quantize {inputs {moves {}}} {
    set codes {}
    foreach x $inputs {
        set code [expr {int(floor(512.0 * (1.0 + $x)))}]
        if {[dict exists $moves $code]} {
            set code [dict get $moves $code]
        }
        lappend codes [expr {min(1023, max(0, $code))}]
    }
    return $codes
}

# shifts one transition by a fraction of an LSB, up for a positive shift
proc quantize_shifted {inputs transition shift} {
    set codes {}
    set edge [expr {-1.0 + ($transition + $shift) / 512.0}]
    foreach x $inputs {
        set code [expr {min(1023, max(0, int(floor(512.0 * (1.0 + $x)))))}]
        if {$code == $transition && $x < $edge} {
            set code [expr {$transition - 1}]
        } elseif {$code == $transition - 1 && $x >= $edge} {
            set code $transition
        }
        lappend codes $code
    }
    return $codes
}

set ramp [linearity::ramp 1024 64]
set ideal [quantize $ramp]

# dnl and inl of an ideal quantizer
check ramp_points {llength $ramp} 65536
check ideal_dnl {linearity::worst [linearity::dnl $ramp $ideal 1024]} 0 1e-9
check ideal_inl {linearity::worst [linearity::inl $ramp $ideal 1024]} 0 1e-9
check ideal_first_edge {lindex [linearity::transitions $ramp $ideal 1024] 0} [expr {-1.0 + 1.0 / 512}] 1e-12

# code 500 missing, its inputs read 501 which is then double
set missing [quantize $ramp {500 501}]
set dnl_missing [linearity::dnl $ramp $missing 1024]
check missing_dnl_500 {lindex $dnl_missing 499} -1 0.02
check missing_dnl_501 {lindex $dnl_missing 500} 1 0.02
check missing_worst {linearity::worst $dnl_missing} 1 0.02
check missing_inl_501 {lindex [linearity::inl $ramp $missing 1024] 500} -1 0.02

# code 300 twice as wide, taken from 301
set double [quantize $ramp {301 300}]
set dnl_double [linearity::dnl $ramp $double 1024]
check double_dnl_300 {lindex $dnl_double 299} 1 0.02
check double_dnl_301 {lindex $dnl_double 300} -1 0.02

# one transition moved by a known fraction, either sign
set late [quantize_shifted $ramp 512 0.25]
check late_dnl_511 {lindex [linearity::dnl $ramp $late 1024] 510} 0.25 0.02
check late_dnl_512 {lindex [linearity::dnl $ramp $late 1024] 511} -0.25 0.02
check late_inl_512 {lindex [linearity::inl $ramp $late 1024] 511} 0.25 0.02
set early [quantize_shifted $ramp 700 -0.5]
check early_dnl_699 {lindex [linearity::dnl $ramp $early 1024] 698} -0.5 0.02
check early_inl_700 {lindex [linearity::inl $ramp $early 1024] 699} -0.5 0.02

# end-point inl of a bowed transfer: transition k at k + 4 k (1023 - k) / 1023^2 LSB, so code k or k - 1
set bowed {}
foreach x $ramp {
    set position [expr {512.0 * (1.0 + $x)}]
    set k [expr {min(1023, int(floor($position)))}]
    if {$k >= 1 && $position < $k + 4.0 * $k * (1023 - $k) / 1023.0 / 1023.0} {
        incr k -1
    }
    lappend bowed $k
}
check bowed_inl {linearity::worst [linearity::inl $ramp $bowed 1024]} 1 0.03
check bowed_inl_sign {expr {[lindex [linearity::inl $ramp $bowed 1024] 511] > 0}} 1

# worst and where, unequal values in both orders
check worst_positive_first {linearity::worst {0.5 -0.3}} 0.5
check worst_negative_first {linearity::worst {-0.5 0.3}} 0.5
check worst_positive_last {linearity::worst {0.3 -0.2 0.6}} 0.6
check worst_negative_last {linearity::worst {0.3 0.2 -0.6}} 0.6
check worst_index_first {linearity::worst_index {-0.7 0.3 0.2}} 1
check worst_index_last {linearity::worst_index {0.2 0.3 -0.7}} 3

# sndr of an ideal 10 bit quantizer at -0.5 dBFS, 2039 cycles in 4096 points
set sine [linearity::sine 4096 2039 -0.5]
set sine_codes [quantize $sine]
check sine_amplitude {tcl::mathfunc::max {*}$sine} [expr {pow(10, -0.025)}] 1e-4
check ideal_sndr {linearity::sndr_db $sine_codes 2039} [expr {6.02 * 10 + 1.76 - 0.5}] 0.3

# sine with a known interferer, 40 dB down, and a dc offset that does not count
set tone {}
set n 0
foreach x $sine {
    lappend tone [expr {100.0 + 400.0 * $x + 4.0 * pow(10, -0.025) * cos(2.0 * acos(-1.0) * 301 * $n / 4096)}]
    incr n
}
check tone_sndr {linearity::sndr_db $tone 2039} 40 1e-6
check tone_wrong_bin {expr {[linearity::sndr_db $tone 2040] < -20}} 1

# sine with seeded noise of 4 codes rms against 400 codes amplitude: 10 log10(400^2/2 / 16) = 37.0 dB
expr {srand(7)}
set noisy {}
foreach x $sine {
    set u1 [expr {1.0 - rand()}]
    set u2 [expr {rand()}]
    lappend noisy [expr {400.0 * $x / pow(10, -0.025) + 4.0 * sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1.0) * $u2)}]
}
check noise_sndr {linearity::sndr_db $noisy 2039} [expr {10.0 * log10(400.0 * 400.0 / 2.0 / 16.0)}] 0.3

# missing or garbled input
fails ramp_empty {linearity::dnl {} {} 1024} "*no ramp input*"
fails ramp_garbled {linearity::dnl {-0.5 x 0.5} {0 1 2} 4} "*no number*"
fails ramp_short_codes {linearity::dnl $ramp [lrange $ideal 1 end] 1024} "*against*"
fails ramp_falling {linearity::dnl [lreverse $ramp] $ideal 1024} "*does not rise*"

# codes missing at the ends: the top transition sits at the ramp's end, the bottom one at its start
set no_top [quantize $ramp {1023 1022}]
check never_top_edge {lindex [linearity::transitions $ramp $no_top 1024] end} [lindex $ramp end] 1e-12
check never_top_missing {linearity::missing_end_codes $no_top 1024} 1
set no_ends [quantize $ramp {0 1 1023 1022}]
check never_bottom_edge {lindex [linearity::transitions $ramp $no_ends 1024] 0} [lindex $ramp 0] 1e-12
check never_ends_missing {linearity::missing_end_codes $no_ends 1024} 2
check ends_present {linearity::missing_end_codes $ideal 1024} 0
set squeezed [quantize $ramp {1020 1019 1021 1019 1022 1019 1023 1019}]
check never_top_wide {lindex [linearity::dnl $ramp $squeezed 1024] 1018} 4 0.02
check never_top_gone {lindex [linearity::dnl $ramp $squeezed 1024] 1020} -1 0.02
fails missing_garbled {linearity::missing_end_codes {0 1 x} 1024} "*no number*"
fails sndr_empty {linearity::sndr_db {} 2039} "*no code*"
fails sndr_garbled {linearity::sndr_db [lreplace $sine_codes 7 7 1o2] 2039} "*no number*"
fails sndr_bin_nyquist {linearity::sndr_db $sine_codes 2048} "*not between*"
fails sndr_bin_dc {linearity::sndr_db $sine_codes 0} "*not between*"
fails sndr_flat {linearity::sndr_db [lrepeat 4096 512] 2039} "*no signal*"
