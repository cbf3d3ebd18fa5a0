package provide snocycle::deck 1.0

namespace eval ::deck {}

# inline every '.include $ROOT/...' so that a deck written outside signoff finds the project's files
proc ::deck::expand {path root} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.include\s+\$ROOT/(\S+)} $line -> relative]} {
            lappend lines "* from $relative"
            lappend lines [expand [file join $root $relative] $root]
            continue
        }
        lappend lines [string map [list {$ROOT} $root] $line]
    }
    return [join $lines "\n"]
}

proc ::deck::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc ::deck::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# runs ngspice on each deck, at most jobs at once; returns the decks whose run failed
proc ::deck::run_all {decks jobs} {
    set pending $decks
    set running [dict create]
    set failed {}
    while {[llength $pending] > 0 || [dict size $running] > 0} {
        while {[llength $pending] > 0 && [dict size $running] < $jobs} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set log "[file rootname $deck].log"
            set pid [exec ngspice -b $deck >& $log &]
            dict set running $pid $deck
        }
        after 500
        foreach pid [dict keys $running] {
            if {[catch {exec kill -0 $pid}]} {
                set deck [dict get $running $pid]
                dict unset running $pid
                set log [slurp "[file rootname $deck].log"]
                if {[regexp -line {^Error|simulation\(s\) aborted|doAnalyses: TRAN:  Timestep too small} $log]} {
                    lappend failed $deck
                }
            }
        }
    }
    return $failed
}

# ngspice lowers the case of sim_args, so the logic is linked into the run folder and named there
proc ::deck::local_logic {text root work} {
    set built [file join $root build rtl snocycle_control.vvp]
    if {![file exists $built]} {
        error "the logic is not built: $built is missing (make rtl)"
    }
    set link [file join $work snocycle_control.vvp]
    if {![file exists $link]} {
        file link -symbolic $link $built
    }
    return [string map [list $built snocycle_control.vvp] $text]
}

# the run's settings from signoff; a bench without them cannot run
proc ::deck::require_env {bench names} {
    global env
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "$bench: $name is not set"
            exit 1
        }
    }
}

# solver options of the whole-converter decks: xtrtol=7 keeps the analog truncation tolerance,
# which ngspice otherwise lowers to 1 for the logic's xspice devices, and klu gave the same codes
# and supply power as plain extraction (make solver-check). make solver-check sets
# SNOCYCLE_SOLVER to another setting, or to plain for none
set ::deck::solver_default "xtrtol=7 klu"

proc ::deck::solver {} {
    global env
    variable solver_default
    set solver [expr {[info exists env(SNOCYCLE_SOLVER)] ? $env(SNOCYCLE_SOLVER) : $solver_default}]
    return [expr {$solver eq "plain" ? "" : $solver}]
}

# title, models, cells and supplies of a whole-converter deck; both supplies rise in the first
# 40 ns of reset, because the operating point with every switch off and the supplies up does not
# always solve, and the shunt helps it further
proc ::deck::converter_top {title x tclk slow {en_low 1e-9} {rail 0} {vrail 3.3}} {
    global env
    set root [pwd]
    set vdd $env(SIGNOFF_VDD)
    set dvdd $env(SIGNOFF_DVDD)
    return [join [list \
        $title \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]" \
        [expand [file join $root cells loop.sp] $root] \
        [expand [file join $root cells snocycle.sp] $root] \
        [string trim ".option rshunt=1e12 [solver]"] \
        ".param vin_diff=$x tclk=$tclk slow_on=$slow en_low=$en_low supply_ramp=40n ramp_from=0 pd_high=1 pd_low=2" \
        "+ rail_on=$rail vrail_dc=$vrail" \
        "vavdd avdd_s 0 pwl(0 0 40n $vdd)" \
        "ravdd avdd_s avdd 0.2" \
        "vdvdd dvdd_s 0 pwl(0 0 40n $dvdd)" \
        "rdvdd dvdd_s dvdd 0.2"] "\n"]
}

# the converter's instance, with the comparator outputs on the given nets
proc ::deck::converter_instance {cmp_hi cmp_lo} {
    return [join [list \
        "xconverter avdd dvdd 0 vinp vinn vrail vrefp vrefn vcm ibias clk slow_req pd rail_sel" \
        "+ track_req ch_cm_req ch_out_req ch_sum_req c1_out_req c1_cm_req c1_sum_req c1_refp_req c1_refn_req" \
        "+ c1_refcm_req c2_sum_req c2_out_req c2_cm_req idle_req az_req refresh_req sense_req strobe_req" \
        "+ $cmp_hi $cmp_lo snocycle"] "\n"]
}

# cpu of this ngspice process, icarus included, for the end of a control section
proc ::deck::cpu_lines {} {
    return [list "set pid = \$\$" "echo cpu_s = `ps -o times= -p \$pid`"]
}
