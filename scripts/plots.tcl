#!/usr/bin/env tclsh
# the datasheet's plots in doc/, drawn by gnuplot from the output of the benches that this
# script runs (make plots)

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts linearity.tcl]
source [file join $root scripts spectrum.tcl]

set out [file join $root build plots]
file mkdir $out

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not on PATH"
}

# one bench at one corner into build/plots/NAME; its run folder
proc bench {name corner} {
    global out
    set folder [file join $out $name]
    if {[catch {exec signoff sim signoff/snocycle.toml $name --corner $corner --samples 0 --out $folder >@stdout 2>@stderr} message]} {
        fail "$name at $corner did not run: $message"
    }
    return [file join $folder spec $name $corner]
}

# columns of a whitespace table, with a check that every row has as many
proc table {path columns} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set rows {}
    foreach line [split [deck::slurp $path] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[llength $words] < $columns} {
            fail "$path: a row has [llength $words] columns, not $columns"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                fail "$path: '$word' is no number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] == 0} {
        fail "$path holds no rows"
    }
    return $rows
}

proc write_rows {path rows} {
    deck::write $path [join [lmap row $rows {join $row " "}] "\n"]
}

proc gnuplot {script} {
    global out
    set path [file join $out plot.gp]
    deck::write $path $script
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot: $message"
    }
}

set style {set terminal pngcairo size 800,450 font "sans,11"
set grid
set key top right
}

# settling: the largest p4 step at ss_hot, input 0.13 with d0 = +1, around the held c1 p4
set run [bench settle ss_hot]
set figures [measure::read_figures [deck::slurp [file join $run command.log]]]
set rows [table [file join $run settle_1.dat] 2]
set begin_edge_mv [measure::figure $figures step_1_c1_p4_mv]
set log [deck::slurp [file join $run settle_1.sp]]
if {![regexp {meas tran out_c1_p4 find out at=(\S+)} $log -> at_window]} {
    fail "settle_1.sp holds no c1 p4 measure"
}
set start [expr {$at_window - 35e-9}]
set window {}
set final ""
foreach row $rows {
    lassign $row t v
    if {$t >= $start - 5e-9 && $t <= $start + 120e-9} {
        lappend window [list [expr {($t - $start) * 1e9}] [expr {$v * 1e3}]]
    }
    if {$t <= $start + 395e-9} {
        set final [expr {$v * 1e3}]
    }
}
write_rows [file join $out settle.dat] [lmap point $window {list [lindex $point 0] [lindex $point 1] [expr {[lindex $point 1] - $final}]}]
gnuplot "$style
set output '[file join $root doc plot_settling.png]'
set multiplot layout 2,1
set xrange \[-5:120\]
set ylabel 'output (mV)'
unset xlabel
set arrow 1 from 35, graph 0 to 35, graph 1 nohead dt 2
plot '[file join $out settle.dat]' using 1:2 with lines lw 2 title 'differential output, C1 P4 at ss\\_hot'
set xlabel 'time into P4 (ns)'
set ylabel 'from final (mV)'
set yrange \[-2:2\]
plot '[file join $out settle.dat]' using 1:3 with lines lw 2 title 'error', 1 with lines dt 3 title '1 mV', -1 with lines dt 3 notitle
unset multiplot
"
puts "plots: doc/plot_settling.png from settle at ss_hot (step [format %.1f $begin_edge_mv] mV)"

# loop gain of the gain-of-two loop at tt, in the phase and speed whose margin sets the row there
set run [bench loop tt]
set figures [measure::read_figures [deck::slurp [file join $run run.log]]]
set margin [measure::figure $figures phase_margin_deg]
set worst ""
foreach phase {p2 p3 p4} {
    foreach speed {fast slow} {
        if {abs([measure::figure $figures pm_${phase}_${speed}_deg] - $margin) < 0.005} {
            set worst [list $phase $speed]
        }
    }
}
if {$worst eq ""} {
    fail "no case of the loop bench gives its phase_margin_deg of $margin"
}
lassign $worst phase speed
set rows [table [file join $run loop_${phase}_${speed}_1.dat] 4]
write_rows [file join $out loop.dat] [lmap row $rows {list [lindex $row 0] [expr {20.0 * log10([lindex $row 1])}] [lindex $row 3]}]
set crossing [measure::figure $figures fu_${phase}_${speed}_hz]
set label "[string toupper $phase] at [expr {$speed eq {fast} ? {500} : {62.5}}] kS/s, tt"
gnuplot "$style
set output '[file join $root doc plot_loop_gain.png]'
set multiplot layout 2,1
set logscale x
set xrange \[1e3:1e10\]
set format x '10^{%L}'
set arrow 1 from $crossing, graph 0 to $crossing, graph 1 nohead dt 2
set ylabel 'loop gain (dB)'
plot '[file join $out loop.dat]' using 1:2 with lines lw 2 title '$label'
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
plot '[file join $out loop.dat]' using 1:3 with lines lw 2 title sprintf('phase margin %.1f deg', $margin)
unset multiplot
"
puts "plots: doc/plot_loop_gain.png from loop at tt, $label (margin $margin deg)"

# dnl and inl against code, and the spectrum of the sine record, from the model at tt
set run [bench model tt]
set log [deck::slurp [file join $run command.log]]
if {![regexp -line {^corner = tt$} $log]} {
    fail "the model log names no corner tt"
}
regsub -all -line {^corner = \S+$} $log {} log
set figures [measure::read_figures $log]
proc lines_of {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    return [split [string trim [deck::slurp $path]] "\n"]
}
set inputs [lines_of [file join $run model_ramp_inputs.txt]]
set codes [lines_of [file join $run model_ramp_codes.txt]]
set dnl [linearity::dnl $inputs $codes 1024]
set inl [linearity::inl $inputs $codes 1024]
set rows {}
set code 1
foreach d $dnl i [lrange $inl 0 end-1] {
    lappend rows [list $code $d $i]
    incr code
}
write_rows [file join $out linearity.dat] $rows
gnuplot "$style
set output '[file join $root doc plot_dnl_inl.png]'
set multiplot layout 2,1
set xrange \[0:1023\]
set ylabel 'DNL (LSB)'
plot '[file join $out linearity.dat]' using 1:2 with lines title sprintf('model at tt, worst %.3f LSB', [measure::figure $figures dnl_lsb])
set xlabel 'code'
set ylabel 'INL (LSB)'
plot '[file join $out linearity.dat]' using 1:3 with lines title sprintf('end-point, worst %.3f LSB', [measure::figure $figures inl_lsb])
unset multiplot
"
puts "plots: doc/plot_dnl_inl.png from model at tt"

set sine [lines_of [file join $run model_sine_codes.txt]]
set bins [spectrum::bins_db $sine]
set rate 500e3
set rows {}
set k 0
foreach level $bins {
    lappend rows [list [expr {$k * $rate / [llength $sine] / 1e3}] $level]
    incr k
}
write_rows [file join $out spectrum.dat] [lrange $rows 1 end]
gnuplot "$style
set output '[file join $root doc plot_spectrum.png]'
set xrange \[0:250\]
set yrange \[-140:5\]
set xlabel 'frequency (kHz)'
set ylabel 'power (dB of the signal)'
set key bottom right opaque
plot '[file join $out spectrum.dat]' using 1:2 with lines title sprintf('model at tt, 4096 points, SNDR %.2f dB', [measure::figure $figures sndr_db])
"
puts "plots: doc/plot_spectrum.png from model at tt"
