set out build/layout
file mkdir $out

# schematic devices

proc read_subckts {file} {
    global subckts subckt_lines
    set text ""
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            append text " [string range $line 1 end]"
        } else {
            append text "\n$line"
        }
    }
    close $handle
    foreach line [split $text "\n"] {
        set words [string tolower $line]
        switch -glob -- [lindex $words 0] {
            .include {read_subckts [file join [file dirname $file] [lindex $line 1]]}
            .subckt {
                set name [lindex $words 1]
                dict set subckts $name [lrange $words 2 end]
                set subckt_lines($name) {}
            }
            .ends {}
            x* {lappend subckt_lines($name) $words}
        }
    }
}

proc micron {value} {
    regsub {u$} $value {} value
    return $value
}

# flat list of {name type nets params}, with subcircuit instances expanded
proc devices {cell {prefix ""} {map {}}} {
    global subckts subckt_lines
    set result {}
    foreach words $subckt_lines($cell) {
        set params [dict create ng 1]
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set params $key [micron $value]
            } else {
                lappend nets $word
            }
        }
        set type [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set mapped {}
        foreach net $nets {
            lappend mapped [expr {[dict exists $map $net] ? [dict get $map $net] : $net}]
        }
        set name $prefix[lindex $words 0]
        if {[dict exists $subckts $type]} {
            set inner [dict create]
            foreach port [dict get $subckts $type] net $mapped {
                dict set inner $port $net
            }
            lappend result {*}[devices $type $name/ $inner]
        } else {
            lappend result [list $name $type $mapped $params]
        }
    }
    return $result
}

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# generator cells and the places of their terminals

proc mos_cell {type w l} {
    global mos_cells top
    set key "$type $w $l"
    if {![info exists mos_cells($key)]} {
        set name [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 m 1 \
                      guard 0 topc 1 botc 0]
        load $name
        set places [dict create]
        foreach terminal {D S G} {
            findlabel $terminal
            lassign [box values] x1 y1 x2 y2
            dict set places $terminal [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
        set mos_cells($key) [list $name $places]
        load $top
    }
    return $mos_cells($key)
}

proc place {name x y {flip 0}} {
    box values 0 0 0 0
    set orientation [expr {$flip ? "h" : "0"}]
    return [getcell $name $orientation child 0 0 parent [grid $x] [grid $y]]
}

# rows of single-finger devices: drains and sources go down on metal2 to
# metal3 tracks below the row, gates go up to tracks above it

set gap 1.0
set pitch 1.0

proc row_width {units} {
    global device gap
    set width 0
    foreach unit $units {
        if {[regexp {^gap:(.*)$} $unit -> space]} {
            set width [expr {$width + $space}]
            continue
        }
        regsub {:h$} $unit {} unit
        lassign $device($unit) type nets params
        lassign [mos_cell $type [dict get $params w] [dict get $params l]] name places
        set width [expr {$width + [lindex [dict get $places S] 0] - [lindex [dict get $places D] 0] + $gap}]
    }
    return $width
}

# returns the top of the row; tracks collects {net y x1 x2} of every track
proc row {units x0 ybase {order {}} {gate_order {}} {last {}}} {
    global device gap pitch tracks
    set x $x0
    set first [lindex [lsearch -inline -all -not $units gap:*] 0]
    regsub {:h$} $first {} first
    lassign $device($first) type
    set body [expr {$type eq "sg13_hv_pmos"}]

    # relative geometry
    set legs {}
    set gates {}
    set low 1e9
    set high -1e9
    set places_all {}
    foreach unit $units {
        if {[regexp {^gap:(.*)$} $unit -> space]} {
            set x [expr {$x + $space}]
            continue
        }
        set flip [regsub {:h$} $unit {} unit]
        lassign $device($unit) type nets params
        lassign $nets drain gate source
        set w [dict get $params w]
        lassign [mos_cell $type $w [dict get $params l]] name places
        lassign [dict get $places D] dx dy
        lassign [dict get $places S] sx sy
        lassign [dict get $places G] gx gy
        if {$flip} {
            lassign [list $drain $source] source drain
            lassign [list [expr {-$sx}] $sy [expr {-$dx}] $dy [expr {-$gx}]] dx dy sx sy gx
        }
        set origin [expr {$x - $dx}]
        set half [expr {$w / 2.0 - 0.03}]
        lappend legs [list $drain [expr {$origin + $dx}] [expr {$dy - $half}] $dy]
        lappend legs [list $source [expr {$origin + $sx}] [expr {$sy - $half}] $sy]
        lappend gates [list $gate [expr {$origin + $gx}] $gy]
        lappend places_all [list $name $origin $flip]
        set low [expr {min($low, $dy - $half)}]
        set high [expr {max($high, $gy)}]
        set x [expr {$origin + $sx + $gap}]
    }
    set x_end [expr {$x - $gap}]

    set below {}
    foreach net $order {lappend below $net}
    set tap_net [expr {$body ? "avdd" : "vss"}]
    foreach leg [concat $legs [list [list $tap_net]]] {
        set net [lindex $leg 0]
        if {[lsearch $below $net] < 0 && [lsearch $last $net] < 0} {lappend below $net}
    }
    lappend below {*}$last
    set above {}
    foreach net $gate_order {lappend above $net}
    foreach gate $gates {
        if {[lsearch $above [lindex $gate 0]] < 0} {lappend above [lindex $gate 0]}
    }

    # shift so that the lowest track sits on ybase
    set tap_y [expr {$low - 1.2}]
    set first_track [expr {$tap_y - 1.2}]
    set lowest [expr {$first_track - ([llength $below] - 1) * $pitch}]
    set dy [expr {$ybase + 0.5 - $lowest}]

    foreach item $places_all {
        lassign $item name origin flip
        place $name $origin $dy $flip
    }

    # body tap at the foot of the row
    set tap_y [expr {$tap_y + $dy}]
    set tap_x1 [expr {$x0 - 2.0}]
    if {$body} {
        rect hvnsd $tap_x1 [expr {$tap_y - 0.4}] [expr {$x_end + 0.5}] [expr {$tap_y + 0.4}]
        rect hvnsc [expr {$tap_x1 + 0.15}] [expr {$tap_y - 0.25}] [expr {$x_end + 0.35}] [expr {$tap_y + 0.25}]
        rect metal1 [expr {$tap_x1 + 0.05}] [expr {$tap_y - 0.35}] [expr {$x_end + 0.45}] [expr {$tap_y + 0.35}]
    } else {
        rect hvpsd $tap_x1 [expr {$tap_y - 0.4}] [expr {$x_end + 0.5}] [expr {$tap_y + 0.4}]
        rect hvpsc [expr {$tap_x1 + 0.15}] [expr {$tap_y - 0.25}] [expr {$x_end + 0.35}] [expr {$tap_y + 0.25}]
        rect metal1 [expr {$tap_x1 + 0.05}] [expr {$tap_y - 0.35}] [expr {$x_end + 0.45}] [expr {$tap_y + 0.35}]
    }
    set tap_via [expr {$x0 - 1.5}]
    square via1 $tap_via $tap_y 0.2

    # pmos rows get a second tie above the gates, since a tall finger would
    # otherwise lie more than 20 um from its nwell tie (LU.a)
    set roof [expr {$high + $dy + 1.0}]
    if {$body} {
        rect hvnsd $tap_x1 [expr {$roof - 0.4}] [expr {$x_end + 0.5}] [expr {$roof + 0.4}]
        rect hvnsc [expr {$tap_x1 + 0.15}] [expr {$roof - 0.25}] [expr {$x_end + 0.35}] [expr {$roof + 0.25}]
        rect metal1 [expr {$tap_x1 + 0.05}] [expr {$roof - 0.35}] [expr {$x_end + 0.45}] [expr {$roof + 0.35}]
        square via1 $tap_via $roof 0.2
        rect metal2 [expr {$tap_via - 0.2}] $tap_y [expr {$tap_via + 0.2}] $roof
        set high [expr {$high + 1.5}]
    }

    # tracks below
    set index 0
    set ys [dict create]
    foreach net $below {
        set y [expr {$first_track + $dy - $index * $pitch}]
        dict lappend ys $net $y
        incr index
    }
    set spans [dict create]
    foreach leg $legs {
        lassign $leg net lx ly1 ly2
        set y [lindex [dict get $ys $net] 0]
        rect metal2 [expr {$lx - 0.1}] [expr {$y - 0.2}] [expr {$lx + 0.1}] [expr {$ly2 + $dy}]
        square via2 $lx $y 0.2
        dict lappend spans $net $lx
    }
    set y [lindex [dict get $ys $tap_net] 0]
    rect metal2 [expr {$tap_via - 0.2}] [expr {$y - 0.2}] [expr {$tap_via + 0.2}] $tap_y
    square via2 $tap_via $y 0.2
    dict lappend spans $tap_net $tap_via
    dict for {net list} $ys {
        foreach y $list {
            set xs [expr {[dict exists $spans $net] ? [dict get $spans $net] : [list $x0]}]
            lappend tracks [list $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }

    # tracks above
    set base [expr {$high + $dy + 1.2}]
    set index 0
    set gy_net [dict create]
    foreach net $above {
        dict set gy_net $net [expr {$base + $index * $pitch}]
        incr index
    }
    set spans [dict create]
    foreach gate $gates {
        lassign $gate net gx gy
        set y [dict get $gy_net $net]
        rect metal2 [expr {$gx - 0.1}] [expr {$gy + $dy}] [expr {$gx + 0.1}] [expr {$y + 0.2}]
        square via2 $gx $y 0.2
        dict lappend spans $net $gx
    }
    dict for {net y} $gy_net {
        set xs [dict get $spans $net]
        lappend tracks [list $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set top [expr {$base + ([llength $above] - 1) * $pitch + 0.5}]

    if {$body} {
        rect nwell [expr {$tap_x1 - 1.0}] [expr {$tap_y - 1.4}] [expr {$x_end + 1.8}] [expr {$roof + 1.4}]
    }
    return $top
}

# capacitors: bottom plate on a metal5 tab at one lower corner, top plate on
# a topmetal1 tab at the other; both end on via4 for a metal4 spine

proc capacitor {name x y {flip 0} {inset 1.2}} {
    global device
    lassign $device($name) type nets params
    plates {*}$nets [dict get $params w] [dict get $params l] $x $y $flip $inset
}

proc plates {top_net bottom_net w l x y {flip 0} {inset 1.2}} {
    global spines
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    place $cell $x $y
    set hx [expr {$w / 2.0}]
    set hy [expr {$l / 2.0}]

    set side [expr {$flip ? -1 : 1}]
    set bx [expr {$x - $side * ($hx - 0.5)}]
    rect metal5 [expr {$bx - 0.5}] [expr {$y - $hy - 2.6}] [expr {$bx + 0.5}] [expr {$y - $hy - 0.5}]
    square via4 $bx [expr {$y - $hy - 2.1}] 0.25
    lappend spines [list $bottom_net $bx [expr {$y - $hy - 2.1}]]

    set tx [expr {$x + $side * ($hx - $inset)}]
    set ty [expr {$y - $hy - 4.0}]
    rect metal6 [expr {$tx - 1.0}] [expr {$ty - 1.0}] [expr {$tx + 1.0}] [expr {$y - $hy + 1.5}]
    rect metal5 [expr {$tx - 1.0}] [expr {$ty - 1.0}] [expr {$tx + 1.0}] [expr {$ty + 1.0}]
    square via5 $tx $ty 0.4
    square via4 $tx $ty 0.25
    lappend spines [list $top_net $tx $ty]
}

# spines join the tracks of each net on metal4; a net on several tracks and
# no capacitor gets one just beside its tracks, on the side of the axis. local
# pairs net and x: the capacitor spine of such a net lands on its lowest track
# only, and a spine at x joins its tracks
proc spines {{axis 1e9} {local {}}} {
    global tracks spines
    dict for {net x} $local {lappend spines [list $net $x {}]}
    set nets {}
    foreach track $tracks {
        lassign $track net y x1 x2
        dict lappend nets $net $x1 $x2
    }
    dict for {net ends} $nets {
        set have 0
        foreach spine $spines {if {[lindex $spine 0] eq $net} {set have 1}}
        if {$have || [llength $ends] < 4} continue
        set left [tcl::mathfunc::min {*}$ends]
        set right [tcl::mathfunc::max {*}$ends]
        set step [expr {($left + $right) / 2.0 > $axis ? -1.0 : 1.0}]
        set x [expr {$step > 0 ? $right + 0.8 : $left - 0.8}]
        set moved 1
        while {$moved} {
            set moved 0
            foreach spine $spines {
                if {abs([lindex $spine 1] - $x) < 1.0} {
                    set x [expr {[lindex $spine 1] + $step}]
                    set moved 1
                }
            }
        }
        lappend spines [list $net $x {}]
    }
    foreach spine $spines {
        lassign $spine net sx sy
        set ys [expr {$sy eq "" ? {} : [list $sy]}]
        set only {}
        if {$sy ne "" && [dict exists $local $net]} {
            foreach track $tracks {
                lassign $track tnet ty
                if {$tnet eq $net && ($only eq "" || $ty < $only)} {set only $ty}
            }
        }
        set kept {}
        foreach track $tracks {
            lassign $track tnet ty x1 x2
            if {$tnet eq $net && ($only eq "" || $ty == $only)} {
                lappend ys $ty
                set x1 [expr {min($x1, $sx)}]
                set x2 [expr {max($x2, $sx)}]
                square via3 $sx $ty 0.2
            }
            lappend kept [list $tnet $ty $x1 $x2]
        }
        set tracks $kept
        if {[llength $ys] > 1} {
            rect metal4 [expr {$sx - 0.25}] [tcl::mathfunc::min {*}$ys] [expr {$sx + 0.25}] [tcl::mathfunc::max {*}$ys]
        }
    }
    foreach track $tracks {
        lassign $track net y x1 x2
        rect metal3 [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
    }
}

proc ports {cell} {
    global subckts tracks
    set index 1
    foreach port [dict get $subckts $cell] {
        foreach track $tracks {
            lassign $track net y x1 x2
            if {$net eq $port} {
                box values [grid $x1] [grid [expr {$y - 0.25}]] [grid [expr {$x1 + 0.5}]] [grid [expr {$y + 0.25}]]
                label $port c metal3
                port make $index
                incr index
                break
            }
        }
    }
}

proc fingers {name} {
    global device
    return [lsort -dictionary [array names device $name#*]]
}

# common centroid order A B B A A B ..., leftovers at the end
proc abba {a b} {
    set result {}
    set i 0
    while {[llength $a] || [llength $b]} {
        set pick [expr {($i % 4 == 0 || $i % 4 == 3) ? "a" : "b"}]
        if {![llength [set $pick]]} {set pick [expr {$pick eq "a" ? "b" : "a"}]}
        lappend result [lindex [set $pick] 0]
        set $pick [lrange [set $pick] 1 end]
        incr i
    }
    return $result
}

# every other finger mirrored, so that neighbours face drain to drain and
# source to source; first = 1 mirrors the first finger
proc alternate {units {first 0}} {
    set result {}
    foreach unit $units {
        lappend result [expr {([llength $result] + $first) % 2 ? "$unit:h" : $unit}]
    }
    return $result
}

# the p half as given, then the n half: p turned to n, in reverse order and
# mirrored
proc mirrored {units} {
    set result $units
    foreach unit [lreverse $units] {
        if {[string match gap:* $unit]} {
            lappend result $unit
            continue
        }
        set flip [regsub {:h$} $unit {} unit]
        regsub {p([0-9]?(/x[np])?)$} $unit {n\1} unit
        lappend result [expr {$flip ? $unit : "$unit:h"}]
    }
    return $result
}

# a dummy finger beside a device: every terminal on the rail of its body
proc dummy {name like} {
    global device
    lassign $device($like) type nets params
    set rail [expr {$type eq "sg13_hv_pmos" ? "avdd" : "vss"}]
    set device($name) [list $type [lrepeat 4 $rail] $params]
    return $name
}

proc start {cell} {
    global device tracks spines top
    catch {unset device}
    foreach item [devices $cell] {
        lassign $item name type nets params
        set count [dict get $params ng]
        if {$count == 1} {
            set device($name) [list $type $nets $params]
            continue
        }
        dict set params w [expr {[dict get $params w] / $count}]
        dict set params ng 1
        for {set i 1} {$i <= $count} {incr i} {
            set device($name#$i) [list $type $nets $params]
        }
    }
    set tracks {}
    set spines {}
    set top $cell
    cellname create $cell
    load $cell
    catch {cellname delete (UNNAMED)}
}

proc finish {cell} {
    ports $cell
    select top cell
    gds write $cell.gds
}

foreach file {bias cmfb ota switched_caps} {read_subckts cells/$file.sp}
cd $out

# cmfb: p half on the left, n half mirrored on the right

start cmfb
set center 18.5
set units {xrbp xrvp_n xscp xsop_n xson_n:h xscn:h xrvn_n:h xrbn:h}
set y [row $units [expr {$center - [row_width $units] / 2.0}] 0 {vcm cmc outp outn vbcm}]
set units {xrvp_p xsop_p xson_p:h xrvn_p:h}
set y [row $units [expr {$center - [row_width $units] / 2.0}] [expr {$y + 2.0}] {vcm outp outn}]
capacitor xcsp [expr {$center - 15.0}] [expr {$y + 10}] 1
capacitor xccp [expr {$center - 5.5}] [expr {$y + 10}] 1
capacitor xccn [expr {$center + 5.5}] [expr {$y + 10}]
capacitor xcsn [expr {$center + 15.0}] [expr {$y + 10}]
spines $center
finish cmfb

# ota: five rows from the sinks up to the pmos cascodes; the inputs' gate
# tracks lie between the input row and the pmos sources, away from out, and
# supply tracks separate the fold and out tracks

start ota
set center 70.0
set tail [fingers xtail]
set units [concat [alternate [lrange $tail 0 6]] [alternate [abba [fingers xsinkp] [fingers xsinkn]]] \
               [alternate [lrange $tail 7 end]] xaztail]
set y [row $units [expr {$center - [row_width $units] / 2.0}] 0 {vss tail aztail sinkp sinkn} {vbn cmc}]

# the pairs of the cascode rows meet drain to drain, so that out faces out
# and not the other side's low-impedance node
set units [alternate [abba [fingers xncasp] [fingers xncasn]] 1]
set y [row $units [expr {$center - [row_width $units] / 2.0}] [expr {$y + 2.0}] {sinkp vss sinkn vss outp vss outn}]

set units [concat [dummy dummy1 xinp#1]:h [alternate [abba [fingers xinp] [fingers xinn]]] \
               [dummy dummy2 xinp#1] xazp xazn:h [dummy dummy3 xazp]]
set y [row $units [expr {$center - [row_width $units] / 2.0}] [expr {$y + 2.0}] {tail aztail vss foldp vss foldn} {vss inp inn azp azn}]

set units [alternate [abba [fingers xsrcp] [fingers xsrcn]]]
set y [row $units [expr {$center - [row_width $units] / 2.0}] [expr {$y + 2.0}] {foldp avdd foldn avdd}]

set units [alternate [abba [fingers xpcasp] [fingers xpcasn]] 1]
set y [row $units [expr {$center - [row_width $units] / 2.0}] [expr {$y + 2.0}] {outp avdd outn avdd foldp avdd foldn avdd}]
spines $center
finish ota

# switched_caps: p half on the left, n half mirrored about x = 100; the
# summing tracks run next to the row, with the body tap above and a vss
# track below as shields. the b plate and sum switches take the outer end of
# the row and the a plate switches the inner end, so that no a plate or out
# leg faces a b plate and the b tracks stop short of the a legs

# the held aux inputs take the outermost tracks behind a vss track, where no
# other spine crosses them: 0.1 ff from an out plate onto azp already costs
# about 2 db of ota gain

start switched_caps
set center 100.0
set units [mirrored {xazp1 xazp2 gap:20 xidlep:h xc2sump:h xc1sump xchsump:h xchcmp xc1cmp:h
    xc1outp/xn xc1refpp/xn:h xc1refnp/xn xc1refcmp/xn:h xc2cmp/xn xc2outp/xn:h xchoutp/xn:h xtrackp/xn}]
set y [row $units [expr {$center - [row_width $units] / 2.0}] 0 \
    {sump sumn vss vcm chbp chbn c1bp c1bn c2bp c2bn vss outp outn} {} {vss azp azn}]
set units [mirrored {xaztiep xc2cmp/xp xc2outp/xp xc1refcmp/xp xc1refnp/xp xc1refpp/xp
    xc1outp/xp xchoutp/xp xtrackp/xp}]
set y [row $units [expr {$center - [row_width $units] / 2.0}] [expr {$y + 2.0}] {avdd vcm}]

# a plate against another capacitor's b plate is a fixed out to sum capacitor
# that the ratio-independent scheme does not cancel. keep each top plate about
# 8 um, the extractor's halo, from the next bottom plate, move the top tab
# inward past the halo from the next bottom tab, and join the a tracks of both
# rows beside the a switches, so that no b spine crosses an a track
set y [expr {$y + 20.0}]
foreach {side sign flip} {p -1 1 n 1 0} {
    capacitor xch$side [expr {$center + $sign * 16.0}] $y $flip 8.9
    capacitor xc1$side [expr {$center + $sign * 50.0}] $y $flip 8.9
    capacitor xc2$side [expr {$center + $sign * 84.0}] $y $flip 8.9
    plates vss vss 3.0 25.8 [expr {$center + $sign * 100.6}] $y $flip
    capacitor xcaz$side [expr {$center + $sign * 113.3}] [expr {$y - 3.9}] $flip
}
spines $center {chap 97.5 c1ap 90.5 c2ap 87.0 chan 102.5 c1an 109.5 c2an 112.5}
finish switched_caps

# bias: the reference between its two outputs, amid the seven slow units;
# the diodes that copy into the ota, the speed switches and the power-down
# switches in a second row, the pmos mirror above with its diode in the
# middle, then the decoupling capacitors, pmos levels to avdd on the left

start bias
set center 30.0
set slow [fingers xrefslow]
set units [alternate [concat [dummy dummy1 xref] [lrange $slow 0 2] xmirp xref xmirpc \
               [lrange $slow 3 end] [dummy dummy2 xref]]]
set y [row $units [expr {$center - [row_width $units] / 2.0}] 0 {vss ref refslow vbp vbpc} {vss ref}]

set units [concat [alternate [list [dummy dummy3 xref] xdioden xdiodecm [dummy dummy4 xref]]] \
               xslow xslowoff:h xdiodenc xpass xpinoff:h xrefoff xoffn:h xoffnc xoffcm:h]
set y [row $units [expr {$center - [row_width $units] / 2.0}] [expr {$y + 2.0}] {vss vbn vbcm ref refslow vbnc ibias}]

set units [concat [alternate [list [dummy dummy5 xmirn] xmirn xmircm xdiodep xmirnc [dummy dummy6 xmirn]]] \
               xcasp xdiodepc:h xcaspc xoffp:h xoffpc]
set y [row $units [expr {$center - [row_width $units] / 2.0}] [expr {$y + 2.0}] {avdd vbn vbcm vbp vbnc vbpc pcmid pmid} {avdd vbp}]

capacitor xdecpc [expr {$center - 50.0}] [expr {$y + 19.0}]
capacitor xdecp [expr {$center - 20.0}] [expr {$y + 19.0}]
capacitor xdecm [expr {$center + 5.0}] [expr {$y + 15.0}]
capacitor xden [expr {$center + 27.0}] [expr {$y + 15.0}]
capacitor xdenc [expr {$center + 49.0}] [expr {$y + 15.0}]
spines $center
finish bias

# the cells share generator cells, so they are written once, after the last
writeall force
quit -noprompt
