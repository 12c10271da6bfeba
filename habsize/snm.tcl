# Rotated-square static noise margins from two DC curves.
#
# Curve A forces Q and reads QB, curve B forces QB and reads Q. Both are
# rotated by 45 degrees into u = (Q-QB)/sqrt2 and v = (Q+QB)/sqrt2, and the
# separation D(u) = vA - vB along each 45-degree line is the diagonal of the
# square that fits there. Definitions and a worked example: doc/ppn10t.md.

package require Tcl 8.6

namespace eval ::habsize::snm {
    # largest rise of a read node between two sweep points
    variable rise_tolerance 1e-4
    # a separation this small counts as a touch
    variable zero_band 1e-6
    # hysteresis for the peak and the neck of a write butterfly
    variable turn_tolerance 1e-3

    # bench figure: name, mode, supply
    variable figures {
        hsnm     hold  1v2
        rsnm     read  1v2
        wsnm     write 1v2
        hsnm_0v9 hold  0v9
        rsnm_0v9 read  0v9
        wsnm_0v9 write 0v9
        hsnm_0v6 hold  0v6
    }
}

# a butterfly without the asked margin, as against a broken input
proc ::habsize::snm::unmeasurable {message} {
    return -code error -level 2 -errorcode {HABSIZE SNM UNMEASURABLE} $message
}

# a missing or broken curve
proc ::habsize::snm::broken {message} {
    return -code error -level 2 -errorcode {HABSIZE SNM CURVE} $message
}

# rows of COUNT voltages, as {line-number values}; blank and # lines skipped
proc ::habsize::snm::numbers {file count what} {
    if {![file isfile $file]} {
        broken "$file: no such $what"
    }
    if {[catch {open $file r} channel]} {
        broken "$file: cannot read"
    }
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {} || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set shown [string range $line 0 60]
        if {[llength $words] != $count} {
            broken "$file:$number: not a line of [dict get {2 two 4 four} $count] numbers: $shown"
        }
        set values {}
        foreach word $words {
            if {![string is double -strict $word]} {
                broken "$file:$number: not a line of [dict get {2 two 4 four} $count] numbers: $shown"
            }
            if {[catch {expr {abs($word)}} size] || $size != $size || $size > 1e3} {
                broken "$file:$number: not a voltage: $shown"
            }
            lappend values [expr {double($word)}]
        }
        lappend rows [list $number $values]
    }
    return $rows
}

# sweep file: forced voltage, read voltage
proc ::habsize::snm::read_curve {file} {
    variable rise_tolerance

    set points {}
    foreach row [numbers $file 2 "curve file"] {
        lassign $row number values
        lassign $values x y
        if {$points ne {}} {
            lassign [lindex $points end] lastx lasty
            if {$x <= $lastx} {
                broken "$file:$number: forced voltage $x does not rise"
            }
            if {$y > $lasty + $rise_tolerance} {
                broken "$file:$number: read voltage rises from $lasty to $y, the curve is not monotonic"
            }
        }
        lappend points $values
    }
    if {[llength $points] < 2} {
        broken "$file: fewer than two points"
    }
    return $points
}

# curve in (u, v), u rising; forced is q or qb
proc ::habsize::snm::rotate {points forced} {
    set root [expr {sqrt(2.0)}]
    set rotated {}
    foreach point $points {
        lassign $point x y
        if {$forced eq "q"} {
            set q $x
            set qb $y
        } else {
            set q $y
            set qb $x
        }
        lappend rotated [list [expr {($q - $qb) / $root}] [expr {($q + $qb) / $root}]]
    }
    if {$forced eq "qb"} {
        set rotated [lreverse $rotated]
    }
    for {set i 1} {$i < [llength $rotated]} {incr i} {
        if {[lindex $rotated $i 0] <= [lindex $rotated $i-1 0]} {
            broken "curve forced on $forced folds back along the 45-degree axis"
        }
    }
    return $rotated
}

# v of a rotated curve at each u of a rising list
proc ::habsize::snm::resample {curve grid} {
    set values {}
    set i 0
    set last [expr {[llength $curve] - 1}]
    foreach u $grid {
        while {$i < $last - 1 && [lindex $curve $i+1 0] < $u} {
            incr i
        }
        lassign [lindex $curve $i] u0 v0
        lassign [lindex $curve $i+1] u1 v1
        lappend values [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
    }
    return $values
}

# separation D = vA - vB on the shared 45-degree lines, as {u D} pairs
proc ::habsize::snm::separation {curvea curveb} {
    set low [expr {max([lindex $curvea 0 0], [lindex $curveb 0 0])}]
    set high [expr {min([lindex $curvea end 0], [lindex $curveb end 0])}]
    if {$low >= $high} {
        unmeasurable "the two curves share no 45-degree line"
    }

    set grid {}
    foreach point [concat $curvea $curveb] {
        set u [lindex $point 0]
        if {$u > $low && $u < $high} {
            lappend grid $u
        }
    }
    set grid [concat [list $low] [lsort -real -unique $grid] [list $high]]

    set pairs {}
    foreach u $grid va [resample $curvea $grid] vb [resample $curveb $grid] {
        lappend pairs [list $u [expr {$va - $vb}]]
    }
    return $pairs
}

proc ::habsize::snm::signs {pairs} {
    variable zero_band
    set result {}
    foreach pair $pairs {
        set d [lindex $pair 1]
        lappend result [expr {$d > $zero_band ? 1 : ($d < -$zero_band ? -1 : 0)}]
    }
    return $result
}

# crossings as {kind last-index-before first-index-after}
proc ::habsize::snm::crossings {signs} {
    set found {}
    set previous 0
    set where -1
    set i 0
    foreach sign $signs {
        if {$sign != 0} {
            if {$previous == 1 && $sign == -1} {
                lappend found [list metastable $where $i]
            } elseif {$previous == -1 && $sign == 1} {
                lappend found [list stable $where $i]
            }
            set previous $sign
            set where $i
        }
        incr i
    }
    return $found
}

# hold or read butterfly: both lobes, the smaller one as SNM, in volts
proc ::habsize::snm::butterfly {pairs} {
    set signs [signs $pairs]
    set metastable [lsearch -all -inline -index 0 [crossings $signs] metastable]
    if {[llength $metastable] == 0} {
        unmeasurable "the curves have no metastable crossing, so the cell holds one state only"
    }
    if {[llength $metastable] > 1} {
        unmeasurable "the curves cross at [llength $metastable] metastable points"
    }
    lassign [lindex $metastable 0] kind before after

    # left lobe, D > 0 up to the left stable point
    set left 0.0
    for {set i $before} {$i >= 0 && [lindex $signs $i] != -1} {incr i -1} {
        set left [expr {max($left, [lindex $pairs $i 1])}]
    }

    # right lobe, D < 0 up to the right stable point
    set right 0.0
    for {set i $after} {$i < [llength $pairs] && [lindex $signs $i] != 1} {incr i} {
        set right [expr {max($right, -[lindex $pairs $i 1])}]
    }

    set root [expr {sqrt(2.0)}]
    set left [expr {$left / $root}]
    set right [expr {$right / $root}]
    return [dict create left $left right $right snm [expr {min($left, $right)}]]
}

# write butterfly: the new state's lobe, then the narrowest line across the gap
proc ::habsize::snm::write_margin {pairs} {
    variable turn_tolerance

    set signs [signs $pairs]
    if {[lsearch -index 0 [crossings $signs] metastable] >= 0} {
        unmeasurable "the write butterfly keeps two lobes, so the old state holds"
    }

    # run of one sign that holds the widest separation
    set widest 0
    set i 0
    foreach pair $pairs {
        if {abs([lindex $pair 1]) > abs([lindex $pairs $widest 1])} {
            set widest $i
        }
        incr i
    }
    set sign [lindex $signs $widest]
    if {$sign == 0} {
        unmeasurable "the curves lie on each other"
    }
    set first $widest
    while {$first > 0 && [lindex $signs $first-1] != -$sign} {
        incr first -1
    }
    set last $widest
    while {$last < [llength $pairs] - 1 && [lindex $signs $last+1] != -$sign} {
        incr last
    }

    # away from the new state: rising u for D > 0, falling u for D < 0
    set run {}
    foreach pair [lrange $pairs $first $last] {
        lappend run [expr {abs([lindex $pair 1])}]
    }
    if {$sign < 0} {
        set run [lreverse $run]
    }

    # lobe peak, then the narrowest turning point of the gap
    set peak {}
    set narrowest {}
    set rising 1
    set high 0.0
    foreach d $run {
        if {$rising} {
            if {$d < $high - $turn_tolerance} {
                if {$peak eq {}} {
                    set peak $high
                }
                set rising 0
                set low $d
            } else {
                set high [expr {max($high, $d)}]
            }
        } elseif {$d > $low + $turn_tolerance} {
            if {$narrowest eq {} || $low < $narrowest} {
                set narrowest $low
            }
            set rising 1
            set high $d
        } else {
            set low [expr {min($low, $d)}]
        }
    }

    if {$peak eq {}} {
        unmeasurable "the separation widens up to the end of the curves, so there is no gap for a 45-degree line to cross"
    }
    if {!$rising && ($narrowest eq {} || $low < $narrowest)} {
        unmeasurable "the gap narrows up to the end of the curves, so no 45-degree line across its narrowest part meets both curves"
    }

    set root [expr {sqrt(2.0)}]
    return [dict create lobe [expr {$peak / $root}] wsnm [expr {$narrowest / $root}]]
}

# margin of one mode from two curve files, in volts
proc ::habsize::snm::margin {mode fileq fileqb} {
    return [margin_of $mode [read_curve $fileq] [read_curve $fileqb]]
}

# margin of one mode from two read curves
proc ::habsize::snm::margin_of {mode pointsq pointsqb} {
    if {$mode ni {hold read write}} {
        broken "unknown mode $mode, expected hold, read or write"
    }
    set pairs [separation [rotate $pointsq q] [rotate $pointsqb qb]]
    if {$mode eq "write"} {
        return [write_margin $pairs]
    }
    return [butterfly $pairs]
}

# bench figures from the curves in one run folder, in mV
proc ::habsize::snm::bench {folder} {
    variable figures

    # every curve file first, so that a broken run prints nothing
    set inputs {}
    foreach {name mode supply} $figures {
        set curves {}
        foreach forced {q qb} {
            lappend curves [read_curve [file join $folder snm_${mode}_${supply}_$forced.txt]]
        }
        lappend inputs $name $mode $curves
    }

    set lines {}
    foreach {name mode curves} $inputs {
        set status [catch {margin_of $mode {*}$curves} result options]
        lappend lines {*}[figure_lines $name $mode $status $result $options]
    }
    return $lines
}

# figure lines of one caught margin, in mV
proc ::habsize::snm::figure_lines {name mode status result options} {
    if {$status} {
        if {[dict get $options -errorcode] ne {HABSIZE SNM UNMEASURABLE}} {
            return -options $options $result
        }
        return [list "$name = failed" "$name: $result"]
    }
    set key [expr {$mode eq "write" ? "wsnm" : "snm"}]
    return [list [format "%s = %.2f" $name [expr {1e3 * [dict get $result $key]}]]]
}

proc ::habsize::snm::main {arguments} {
    set usage "usage: tclsh habsize/snm.tcl hold|read|write QFILE QBFILE\n       tclsh habsize/snm.tcl bench ?FOLDER?"
    set command [lindex $arguments 0]
    if {$command eq "bench"} {
        if {[llength $arguments] == 2} {
            set folder [lindex $arguments 1]
        } elseif {[llength $arguments] == 1 && [info exists ::env(SIGNOFF_DIR)]} {
            set folder $::env(SIGNOFF_DIR)
        } else {
            error $usage
        }
        puts [join [bench $folder] \n]
        return
    }
    if {[llength $arguments] != 3 || $command ni {hold read write}} {
        error $usage
    }
    set result [margin {*}$arguments]
    dict for {key value} $result {
        puts [format "%s = %.2f" $key [expr {1e3 * $value}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::habsize::snm::main $argv} message]} {
        puts stderr "snm.tcl: $message"
        exit 1
    }
}
