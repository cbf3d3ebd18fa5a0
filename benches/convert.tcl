#!/usr/bin/env tclsh
# whole converter with its logic on the dc inputs of tests/cases, one ngspice run per input

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]

deck::require_env convert {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_DVDD}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set dvdd $env(SIGNOFF_DVDD)
set jobs [expr {[info exists env(SNOCYCLE_JOBS)] ? $env(SNOCYCLE_JOBS) : 4}]
if {![info exists case_file]} {
    set case_file [expr {[info exists env(SNOCYCLE_CASES)] ? $env(SNOCYCLE_CASES) : [file join $root tests cases convert_inputs.txt]}]
}
if {![info exists with_model]} {
    set with_model 1
}
set cases [measure::read_cases $case_file]

# a solver setting on top of the configuration's, only for make solver-check
set solver [expr {[info exists env(SNOCYCLE_SOLVER)] ? $env(SNOCYCLE_SOLVER) : ""}]
set converter [deck::local_logic [deck::expand [file join $root benches converter.inc] $root] $root $work]

# reset and the synchronisers take seven clocks, then one whole conversion from c11 and valid at edge 56
set clocks_to_stop 57
set window_start 7
set window_clocks 48

set decks {}
set index 0
foreach case $cases {
    lassign $case x speed
    set tclk [expr {$speed eq "fast" ? 41.6667e-9 : 333.333e-9}]
    set deck [file join $work "convert_$index.sp"]
    set t_stop [expr {$clocks_to_stop * $tclk}]
    set t_from [expr {($window_start + 0.5) * $tclk}]
    set t_to [expr {($window_start + $window_clocks + 0.5) * $tclk}]
    set t_after [expr {40 * $tclk}]
    # c0 p4 starts at clock edge 14, half a period after the first, and the common mode is read
    # just before its strobe, since the strobe kicks it by up to 20 mV
    set t_c0 [expr {(14.5 + 0.45) * $tclk}]
    set nodes [list v(valid) v(xconverter.outp) v(xconverter.outn) v(vcm)]
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend nodes "v(code$bit)"
    }
    deck::write $deck [join [list \
        "convert input $x $speed" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]" \
        [deck::expand [file join $root cells loop.sp] $root] \
        [deck::expand [file join $root cells snocycle.sp] $root] \
        "* the supplies rise in the first 40 ns of reset, because the operating point with every switch" \
        "* off and the supplies up does not always solve; the shunt helps it further" \
        ".option rshunt=1e12 $solver" \
        ".param vin_diff=$x tclk=$tclk slow_on=[expr {$speed eq {slow}}]" \
        "vavdd avdd_s 0 pwl(0 0 40n $vdd)" \
        "ravdd avdd_s avdd 0.2" \
        "vdvdd dvdd_s 0 pwl(0 0 40n $dvdd)" \
        "rdvdd dvdd_s dvdd 0.2" \
        "vclk_src clk_s 0 pulse(0 $dvdd [expr {$tclk / 2}] 1n 1n [expr {$tclk / 2 - 1e-9}] $tclk)" \
        $converter \
        "xconverter avdd dvdd 0 vinp vinn vrefp vrefn vcm ibias clk slow_req" \
        "+ track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req c1_sum_req c1_refp_req c1_refn_req" \
        "+ c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req az_req refresh_req sense_req strobe_req" \
        "+ cmp_hi cmp_lo snocycle" \
        ".control" \
        "save i(vavdd) [join $nodes { }]" \
        "tran 1n $t_stop" \
        "meas tran avdd_current avg i(vavdd) from=$t_from to=$t_to" \
        "let out_cm = (v(xconverter.outp) + v(xconverter.outn))/2 - v(vcm)" \
        "meas tran cm_c0 find out_cm at=$t_c0" \
        "let cm_c0_mv = 1000*cm_c0" \
        "meas tran t_valid when v(valid)=[expr {$dvdd / 2}] rise=1 from=$t_after" \
        "let t_read = t_valid + 2n" \
        [join [lmap bit {0 1 2 3 4 5 6 7 8 9} {format "meas tran bit%d find v(code%d) at=\$&t_read" $bit $bit}] "\n"] \
        "print cm_c0_mv avdd_current t_valid bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9" \
        "set pid = \$\$" \
        "echo cpu_s = `ps -o times= -p \$pid`" \
        ".endc" \
        ".end"] "\n"]
    lappend decks $deck
    incr index
}

cd $work
set failed [deck::run_all $decks $jobs]
cd $root

set codes {}
set ideals {}
set power_fast {}
set power_slow {}
set cpu_total 0.0
set cpu_fast 0.0
set cm_c0_worst 0.0
set broken 0
set index 0
foreach case $cases deck $decks {
    lassign $case x speed
    set log [deck::slurp "[file rootname $deck].log"]
    if {$deck in $failed || [catch {
        set figures [measure::read_figures $log]
        set levels [lmap bit {0 1 2 3 4 5 6 7 8 9} {measure::figure $figures "bit$bit"}]
        set code [measure::bits_to_code $levels $dvdd]
        set power [measure::power_mw [measure::figure $figures avdd_current] $vdd]
        set cpu [measure::figure $figures cpu_s]
        set cm_c0 [measure::figure $figures cm_c0_mv]
    } message]} {
        puts stderr "convert: input $x ($speed) failed: [expr {[info exists message] ? $message : {simulation error}}], see [file rootname $deck].log"
        set broken 1
        incr index
        continue
    }
    set ideal [measure::ideal_code $x]
    puts "input_$index $x $speed: code $code, ideal $ideal"
    puts "code_$index = $code"
    puts [format "cm_c0_mv_$index = %.2f" $cm_c0]
    puts [format "power_mw_$index = %.4f" $power]
    set cm_c0_worst [expr {max($cm_c0_worst, abs($cm_c0))}]
    lappend codes $code
    lappend ideals $ideal
    lappend power_[set speed] $power
    set cpu_total [expr {$cpu_total + $cpu}]
    if {$speed eq "fast"} {
        set cpu_fast [expr {max($cpu_fast, $cpu)}]
    }
    incr index
}

if {$broken} {
    exit 1
}

puts [format "code_error_lsb = %g" [measure::worst_difference $codes $ideals]]
puts [format "cm_c0_worst_mv = %.2f" $cm_c0_worst]
puts [format "cpu_conversion_s = %.1f" $cpu_fast]
puts [format "cpu_s = %.1f" $cpu_total]
if {[llength $power_fast] > 0} {
    puts [format "power_fast_mw = %.3f" [tcl::mathfunc::max {*}$power_fast]]
}
if {[llength $power_slow] > 0} {
    puts [format "power_slow_mw = %.3f" [tcl::mathfunc::max {*}$power_slow]]
}
if {!$with_model} {
    exit 0
}

# the model on the same inputs, with its own block runs at this corner
set model_dir [file join $work model]
file mkdir $model_dir
set model_log [file join $model_dir model.log]
if {[catch {
    exec env SIGNOFF_DIR=$model_dir SNOCYCLE_MODEL_INPUTS=$case_file tclsh [file join $root benches model.tcl] > $model_log 2>@1
} message]} {
    puts stderr "convert: the model run failed: $message, see $model_log"
    exit 1
}
set model_figures [measure::read_figures [deck::slurp $model_log]]
set model_codes {}
for {set index 0} {$index < [llength $cases]} {incr index} {
    lappend model_codes [measure::figure $model_figures model_code_$index]
}
puts [format "model_diff_lsb = %g" [measure::worst_difference $model_codes $codes]]
