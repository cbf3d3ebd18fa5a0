#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts linearity.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_DVDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "model: $tool is not on PATH"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set seed [expr {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : 1}]
set jobs [expr {[info exists env(SNOCYCLE_JOBS)] ? $env(SNOCYCLE_JOBS) : 2}]

set tclk 41.6667e-9
set cap 1.0e-12
set boltzmann 1.380649e-23

# linear settling starts after turn-on (6 ns), slewing (4 ns) and before the early groups open (0.5 ns)
set settle_time [expr {$tclk - 10.5e-9}]

# threshold ramps, span either side of the nominal threshold at step a strobe
set strobe_period 20e-9
set span 0.128
set step 0.004
set ramp_start 50e-9

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc header {title} {
    global env
    return [join [list $title ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"] "\n"]
}

# switch_caps connection with the listed groups on and every other off
proc caps_groups {on} {
    set pins {}
    foreach group {track ch_cm ch_out ch_sum c1_out c1_cm c1_sum c1_refp c1_refn c1_refcm c2_sum c2_out c2_cm idle az} {
        set single [expr {$group in {ch_cm ch_sum c1_cm c1_sum c2_sum idle az}}]
        if {$single} {
            lappend pins [expr {$group in $on ? "on" : "off"}]
        } else {
            lappend pins {*}[expr {$group in $on ? {on off} : {off on}}]
        }
    }
    return $pins
}

proc loop_deck {} {
    global vdd
    return [join [list [header "model block run: ota gain, p4 loop gain and noise"] {
* supplies and references
vavdd avdd 0 {vdd}
vvcm vcm_src 0 1.65
rvcm vcm_src vcm 50
vvrefp vrefp_src 0 2.15
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 1.15
rvrefn vrefn_src vrefn 50
rvinp vcm_src vinp 50
rvinn vcm_src vinn 50
iref avdd ibias 10u
rref avdd ibias 10meg
cref avdd ibias 1p

* switch groups held in p4, fast speed
ron avdd on 50
roff off 0 50

* blocks, with the ota outputs cut for the tian probe
xbias ibias off on vbn vbnc vbpc vbp vbcm avdd 0 bias
xota sump sumn azp azn otap otan cmc vbn vbnc vbpc vbp avdd 0 ota
xcmfb outp outn cmc vcm vbcm off on on off avdd 0 cmfb
cwcmc cmc 0 10f} \
        "xcaps vinp vinn vrefp vrefn vcm sump sumn outp outn azp azn [caps_groups {ch_out ch_cm c1_out c1_sum c2_sum c2_cm}] avdd 0 switched_caps" {
* tian probe at the ota outputs
vprp outp otap dc 0 ac 0
iprp 0 otap dc 0 ac 0
vprn outn otan dc 0 ac 0 180
iprn 0 otan dc 0 ac 0 180

* dc feedback through 1 gh, open above 1 hz; cmc follows the output common mode from vbcm
lfbp outp sump 1g
lfbn outn sumn 1g
lazp vcm azp 1g
lazn vcm azn 1g
bcopy cmc_dc 0 v=v(vbcm)+0.5*(v(outp)+v(outn))-v(vcm)
lcm cmc_dc cmc 1g

* open-loop drive of the summing nodes
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
cacp acp sump 1
cacn acn sumn 1

.control
op
let out_cm_v = 0.5*(v(outp)+v(outn))
print out_cm_v

* open-loop gain at 100 hz, above the corner of the bench inductors with caz, and at 1 khz,
* where the tian run starts
ac dec 10 1 10g
let gain = mag((v(outp)-v(outn))/(v(sump)-v(sumn)))
let gain_db = db(gain[20])
let gain_1k = gain[30]
let f_1k = real(frequency[30])
print gain_db gain_1k f_1k
setplot const

* the drive capacitors go to 1e-20 f, which closes the loop through c1
alter cacp 1e-20
alter cacn 1e-20
alter vacp acmag=0
alter vacn acmag=0
alter vprp acmag=1
alter vprn acmag=1
ac dec 20 1k 10g
let a = (i(vprp)-i(vprn))/2
let b = (v(otap)-v(otan))/2
set vplot = $curplot
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
ac dec 20 1k 10g
let c = (i(vprp)-i(vprn))/2
let d = (v(otap)-v(otan))/2
alter iprp acmag=0
alter iprn acmag=0
let x = {$vplot}.a*d - {$vplot}.b*c - {$vplot}.b
let t = x/(1-x)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fu_hz when tmag=1 fall=1
meas ac phase_at_fu find tph at=fu_hz
let loop_gain_1k = tmag[0]
let pm_deg = 180 + phase_at_fu
print loop_gain_1k fu_hz pm_deg
setplot const

* closed-loop output noise in p4, an estimate: .noise sees no sampling
noise v(outp,outn) vacp dec 20 1k 10g
print onoise_total
rusage everything
.endc
.end}] "\n"]
}

proc threshold_deck {} {
    global strobe_period span step ramp_start
    set duration [expr {2.0 * $span / $step * $strobe_period}]
    set t_end [expr {$ramp_start + $duration}]
    set half [expr {$strobe_period / 2}]
    set lines [list [header "model block run: comparator thresholds from a short ramp"] {
* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrp vrefp_src 0 2.15
rrp vrefp_src vrefp 50
vrn vrefn_src 0 1.15
rrn vrefn_src vrefn 50}]
    lappend lines "" "* strobe, high in the second half of every period"
    lappend lines "vst strobe_src 0 pulse(0 {vdd} $half 1n 1n [expr {$half - 1e-9}] $strobe_period)"
    lappend lines "rst strobe_src strobe 50"
    lappend lines "vstb strobe_b_src 0 pulse({vdd} 0 $half 1n 1n [expr {$half - 1e-9}] $strobe_period)"
    lappend lines "rstb strobe_b_src strobe_b 50"
    lappend lines "" "* one ramp a comparator across its own threshold, through the closed-loop ota stand-in of 1 kohm and 2 pf"
    foreach {name nominal} {hi 0.25 lo -0.25} {
        set v0 [expr {$nominal - $span}]
        set v1 [expr {$nominal + $span}]
        foreach {side sign} {p 1 n -1} {
            set a [expr {1.65 + $sign * $v0 / 2}]
            set b [expr {1.65 + $sign * $v1 / 2}]
            lappend lines "v${name}$side ${name}${side}_src 0 pwl(0 $a $ramp_start $a $t_end $b)"
            lappend lines "r${name}$side ${name}${side}_src in${side}_$name 1k"
            lappend lines "c${name}$side in${side}_$name 0 2p"
        }
    }
    lappend lines {
xth vrefp vrefn taph tapl 0 thresholds
xhi inp_hi inn_hi taph tapl strobe strobe_b out_hi avdd dvdd 0 comparator
xlo inp_lo inn_lo tapl taph strobe strobe_b out_lo avdd dvdd 0 comparator
cl_hi out_hi 0 10f
cl_lo out_lo 0 10f
}
    lappend lines ".control" "save out_hi out_lo dvdd" \
        "tran 0.2n [expr {$t_end + 2 * $strobe_period}]" \
        "let half_dvdd = mean(v(dvdd))/2" \
        "meas tran before_hi find v(out_hi) at=[expr {$ramp_start - 2e-9}]" \
        "meas tran before_lo find v(out_lo) at=[expr {$ramp_start - 2e-9}]" \
        "meas tran flip_hi when v(out_hi)=\$&half_dvdd rise=1 from=$ramp_start" \
        "meas tran flip_lo when v(out_lo)=\$&half_dvdd rise=1 from=$ramp_start" \
        "print half_dvdd before_hi before_lo flip_hi flip_lo" \
        "rusage everything" ".endc" ".end"
    return [join $lines "\n"]
}

# differential input at the strobe that first flips a comparator, less half a step
proc threshold_from_flip {nominal flip} {
    global strobe_period span step ramp_start
    set half [expr {$strobe_period / 2}]
    set k [expr {floor(($flip - $half) / $strobe_period)}]
    set t [expr {$half + $k * $strobe_period}]
    set slope [expr {$step / $strobe_period}]
    return [expr {$nominal - $span + $slope * ($t - $ramp_start) - $step / 2}]
}

proc read_log {name} {
    global work
    set log [deck::slurp [file join $work "$name.log"]]
    return [measure::read_figures $log]
}

# block runs
set loop_path [file join $work model_loop.sp]
set threshold_path [file join $work model_thresholds.sp]
deck::write $loop_path [loop_deck]
deck::write $threshold_path [threshold_deck]
set failed [deck::run_all [list $loop_path $threshold_path] $jobs]
if {[llength $failed] > 0} {
    fail "[join [lmap deck $failed {file tail $deck}] {, }] failed, see the logs in $work"
}

if {[catch {
    set loop [read_log model_loop]
    set gain_db [measure::figure $loop gain_db]
    set gain_1k [measure::figure $loop gain_1k]
    set loop_gain_1k [measure::figure $loop loop_gain_1k]
    set fu [measure::figure $loop fu_hz]
    set pm [measure::figure $loop pm_deg]
    set out_cm [measure::figure $loop out_cm_v]
    set output_noise [measure::figure $loop onoise_total]

    set thresholds [read_log model_thresholds]
    set half_dvdd [measure::figure $thresholds half_dvdd]
    foreach name {hi lo} {
        if {[measure::figure $thresholds before_$name] > $half_dvdd} {
            error "comparator $name is already high below its ramp"
        }
    }
    set th_hi [threshold_from_flip 0.25 [measure::figure $thresholds flip_hi]]
    set th_lo [threshold_from_flip -0.25 [measure::figure $thresholds flip_lo]]
} message]} {
    fail "block run figures: $message"
}

if {abs($out_cm - 1.65) > 0.1} {
    fail "loop operating point is off, output common mode $out_cm V"
}
if {$fu <= 0 || $gain_1k <= 0 || $loop_gain_1k <= 0 || $output_noise <= 0} {
    fail "loop figures out of range: fu $fu Hz, gain $gain_1k, loop gain $loop_gain_1k, noise $output_noise V"
}

# model parameters
set ota_gain [expr {pow(10.0, $gain_db / 20.0)}]
set beta [expr {$loop_gain_1k / $gain_1k}]
set sum_parasitic [expr {$cap / $beta - 2.0 * $cap}]
set gain_error [expr {1.0 / (1.0 + $ota_gain * $beta)}]
set tau [expr {1.0 / (2.0 * acos(-1.0) * $fu)}]
set settle_error [expr {exp(-$settle_time / $tau)}]
set loop_error 0.0

# sampled kT/C on both sides plus the p4 output noise, sampled in p2 and p3 and referred back by
# the gain of two of each later cycle (1/4 + 1/16 + ... = 1/3)
set kelvin [expr {$temp + 273.15}]
set noise_rms [expr {sqrt(2.0 * $boltzmann * $kelvin / $cap + 2.0 * $output_noise * $output_noise / 3.0)}]

# model runs
set ramp [linearity::ramp 1024 64]
set sine [linearity::sine 4096 2039 -0.5]
deck::write [file join $work model_ramp_inputs.txt] [join $ramp "\n"]
deck::write [file join $work model_sine_inputs.txt] [join $sine "\n"]

set parameters [list OTA_GAIN $ota_gain SUM_PARASITIC $sum_parasitic SETTLE_ERROR $settle_error \
    LOOP_ERROR $loop_error TH_HI $th_hi TH_LO $th_lo SEED $seed TCLK [expr {$tclk * 1e9}]]
# the convert bench asks for its own dc inputs alone, noise-free and at the fast speed's parameters
set plan [list ramp 0.0 sine $noise_rms]
if {[info exists env(SNOCYCLE_MODEL_INPUTS)]} {
    set cases [lmap case [measure::read_cases $env(SNOCYCLE_MODEL_INPUTS)] {lindex $case 0}]
    deck::write [file join $work model_cases_inputs.txt] [join $cases "\n"]
    set plan [list cases 0.0]
}
set runs {}
foreach {run noise} $plan {
    set command [list iverilog -g2012 -s snocycle_model_run -o [file join $work model_$run.vvp]]
    foreach {name value} [list {*}$parameters NOISE_RMS $noise] {
        lappend command -P snocycle_model_run.$name=$value
    }
    lappend command [file join $root model snocycle_model.sv] [file join $root rtl snocycle_control.sv]
    if {[catch {exec {*}$command 2>@1} message]} {
        fail "model build failed: $message"
    }
    lappend runs $run [open [list | vvp -n [file join $work model_$run.vvp] \
        +inputs=[file join $work model_${run}_inputs.txt] +codes=[file join $work model_${run}_codes.txt] 2>@1] r]
}
foreach {run channel} $runs {
    set text [read $channel]
    if {[catch {close $channel} message]} {
        fail "model $run run failed: $message"
    }
    deck::write [file join $work model_$run.log] $text
    set expected [llength [set $run]]
    if {![regexp {conversions = (\d+)} $text -> count] || $count != $expected} {
        fail "model $run run made [expr {[info exists count] ? $count : 0}] of $expected conversions"
    }
    unset -nocomplain count
}

if {[info exists env(SNOCYCLE_MODEL_INPUTS)]} {
    set index 0
    foreach code [split [string trim [deck::slurp [file join $work model_cases_codes.txt]]] "\n"] {
        puts "model_code_$index = $code"
        incr index
    }
    exit 0
}

if {[catch {
    set ramp_codes [split [string trim [deck::slurp [file join $work model_ramp_codes.txt]]] "\n"]
    set sine_codes [split [string trim [deck::slurp [file join $work model_sine_codes.txt]]] "\n"]
    set dnl [linearity::dnl $ramp $ramp_codes 1024]
    set inl [linearity::inl $ramp $ramp_codes 1024]
    set dnl_lsb [linearity::worst $dnl]
    set inl_lsb [linearity::worst $inl]
    set dnl_code [linearity::worst_index $dnl]
    set inl_code [linearity::worst_index $inl]
    set sndr_db [linearity::sndr_db $sine_codes 2039]
} message]} {
    fail "model figures: $message"
}

# cpu of this script and of every run it waited for
exec true
set stat [deck::slurp /proc/self/stat]
set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
set ticks [exec getconf CLK_TCK]
set cpu [expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]

puts [format "ota_gain_db = %.2f" $gain_db]
puts [format "loop_gain_db = %.2f" [expr {20.0 * log10($loop_gain_1k)}]]
puts [format "beta = %.4f" $beta]
puts [format "sum_parasitic_pf = %.4f" [expr {$sum_parasitic * 1e12}]]
puts [format "gain_error_ppm = %.2f" [expr {$gain_error * 1e6}]]
puts [format "loop_error_ppm = %.2f" [expr {$loop_error * 1e6}]]
puts [format "fu_mhz = %.2f" [expr {$fu * 1e-6}]]
puts [format "pm_deg = %.2f" $pm]
puts [format "tau_ns = %.3f" [expr {$tau * 1e9}]]
puts [format "settle_error_ppm = %.3f" [expr {$settle_error * 1e6}]]
puts [format "th_hi_mv = %.1f" [expr {$th_hi * 1e3}]]
puts [format "th_lo_mv = %.1f" [expr {$th_lo * 1e3}]]
puts [format "output_noise_uv = %.2f" [expr {$output_noise * 1e6}]]
puts [format "noise_uv = %.2f" [expr {$noise_rms * 1e6}]]
puts [format "noise_seed = %d" $seed]
puts [format "dnl_code = %d" $dnl_code]
puts [format "inl_transition = %d" $inl_code]
puts [format "dnl_lsb = %.4f" $dnl_lsb]
puts [format "inl_lsb = %.4f" $inl_lsb]
puts [format "sndr_db = %.3f" $sndr_db]
puts [format "cpu_s = %.1f" $cpu]
