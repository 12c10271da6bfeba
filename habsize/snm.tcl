# Rotated-square static noise margins from two DC curves.
#
# Curve A forces Q and reads QB, curve B forces QB and reads Q. Both are
# rotated by 45 degrees into u = (Q-QB)/sqrt2 and v = (Q+QB)/sqrt2, and the
# separation D(u) = vA - vB along each 45-degree line is the diagonal of the
# square that fits there. Definitions and a worked example: doc/ppn10t.md.

package require Tcl 8.6

namespace eval ::habsize::snm {
    # solver tolerances of the curve decks (.option reltol, vntol)
    variable reltol 1e-5
    variable vntol 1e-6
    # a separation this small counts as a touch
    variable zero_band 1e-6
    # a fall of D this large ends the rise of a write butterfly
    variable turn_tolerance 1e-3
    # a forced step this many times the median is a missing point
    variable gap_limit 1.5
    # read voltage may leave 0..VDD by this part of VDD
    variable read_margin 0.1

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

# Each point stops within reltol*|V| + vntol of its Newton limit, so a point
# of a falling curve may read up to twice that above any earlier point (R25).
proc ::habsize::snm::rise_allowed {a b} {
    variable reltol
    variable vntol
    return [expr {2 * ($reltol * max(abs($a), abs($b)) + $vntol)}]
}

# sweep file: forced voltage, read voltage, forced from 0 to VDD
proc ::habsize::snm::read_curve {file vdd} {
    variable read_margin

    # rise from the lowest point so far, so that a slow climb is caught
    set points {}
    foreach row [numbers $file 2 "curve file"] {
        lassign $row number values
        lassign $values x y
        if {$points ne {}} {
            set lastx [lindex $points end 0]
            if {$x <= $lastx} {
                broken "$file:$number: forced voltage $x does not rise"
            }
            set allowed [rise_allowed $lowest $y]
            if {$y > $lowest + $allowed} {
                broken "$file:$number: read voltage rises from $lowest to $y, more than the solver's [format %.1f [expr {1e6 * $allowed}]] uV, the curve is not monotonic"
            }
        }
        if {$points eq {} || $y < $lowest} {
            set lowest $y
        }
        lappend points $values
    }
    if {[llength $points] < 2} {
        broken "$file: fewer than two points"
    }
    span $file $points $vdd
    set low [expr {-$read_margin * $vdd}]
    set high [expr {(1 + $read_margin) * $vdd}]
    foreach point $points {
        set y [lindex $point 1]
        if {$y < $low || $y > $high} {
            broken "$file: read voltage $y at [lindex $point 0] lies outside [format %g $low] to [format %g $high] V"
        }
    }
    return $points
}

# A cut-short sweep would move the lobes and end a write gap early, so the
# forced axis must run from 0 to VDD with no missing points, each end within
# half a step. The step is the median one, which a moved end cannot shorten.
proc ::habsize::snm::span {file points vdd} {
    variable gap_limit

    if {![string is double -strict $vdd] || $vdd <= 0} {
        broken "supply $vdd is not a positive voltage"
    }
    set steps {}
    foreach point [lrange $points 1 end] previous [lrange $points 0 end-1] {
        lappend steps [expr {[lindex $point 0] - [lindex $previous 0]}]
    }
    set step [lindex [lsort -real $steps] [expr {([llength $steps] - 1) / 2}]]
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {abs($first) > $step / 2} {
        broken "$file: forced voltage starts at $first, not at 0"
    }
    if {abs($last - $vdd) > $step / 2} {
        broken "$file: forced voltage ends at $last, not at VDD $vdd"
    }
    foreach gap $steps previous [lrange $points 0 end-1] {
        if {$gap > $gap_limit * $step} {
            broken "$file: forced voltage jumps from [lindex $previous 0] by [format %g $gap] V"
        }
    }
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

# write butterfly: the new state's lobe, then the smallest square across the
# gap up to the last line that meets both curves; written is Q's new value
proc ::habsize::snm::write_margin {pairs {written 0}} {
    variable turn_tolerance

    if {$written ni {0 1}} {
        broken "written state $written is not 0 or 1"
    }
    set signs [signs $pairs]
    if {[lsearch -index 0 [crossings $signs] metastable] >= 0} {
        unmeasurable "the curves cross again, so the old state survives the write"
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

    # new state: Q < QB and D > 0 beyond it for a written '0'
    set crossing [lindex $pairs [expr {$sign > 0 ? $first : $last}] 0]
    set side [expr {$written == 0 ? 1 : -1}]
    if {$sign != $side || $crossing * $side >= 0} {
        set shown [format %.3f [expr {sqrt(2.0) * $crossing}]]
        unmeasurable "the single crossing at Q - QB = $shown V is not on the side of the '$written' being written"
    }

    # away from the new state, up to the last line
    set run {}
    foreach pair [lrange $pairs $first $last] {
        lappend run [expr {abs([lindex $pair 1])}]
    }
    if {$sign < 0} {
        set run [lreverse $run]
    }

    # first local maximum
    set peak -1
    set high 0
    set i 0
    foreach d $run {
        if {$d > [lindex $run $high]} {
            set high $i
        } elseif {$d < [lindex $run $high] - $turn_tolerance} {
            set peak $high
            break
        }
        incr i
    }

    set root [expr {sqrt(2.0)}]
    set rail [lindex $run end]
    if {$peak < 0} {
        return [dict create lobe [expr {[lindex $run $high] / $root}] \
            wsnm [expr {$rail / $root}] at_rail 1]
    }
    set gap [lrange $run $peak end-1]
    set neck [tcl::mathfunc::min {*}$gap]
    set at_rail [expr {$rail <= $neck}]
    return [dict create lobe [expr {[lindex $run $peak] / $root}] \
        wsnm [expr {min($neck, $rail) / $root}] at_rail $at_rail]
}

# margin of one mode from two curve files, in volts
proc ::habsize::snm::margin {mode fileq fileqb vdd} {
    return [margin_of $mode [read_curve $fileq $vdd] [read_curve $fileqb $vdd]]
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

# bench figures from the curves in one run folder, in mV; each figure fails
# on its own
proc ::habsize::snm::bench {folder} {
    variable figures

    set lines {}
    foreach {name mode supply} $figures {
        set vdd [string map {v .} $supply]
        set status [catch {
            margin $mode [file join $folder snm_${mode}_${supply}_q.txt] \
                [file join $folder snm_${mode}_${supply}_qb.txt] $vdd
        } result options]
        lappend lines {*}[figure_lines $name $mode $status $result $options]
    }
    return $lines
}

# figure lines of one caught margin, in mV; a write figure on the last line
# is marked, since noise past the rail could close the curves further
proc ::habsize::snm::figure_lines {name mode status result options} {
    if {$status} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {HABSIZE SNM}} {
            return -options $options $result
        }
        return [list "$name = failed" "$name: $result"]
    }
    if {$mode ne "write"} {
        return [list [format "%s = %.2f" $name [expr {1e3 * [dict get $result snm]}]]]
    }
    set lines [list [format "%s = %.2f" $name [expr {1e3 * [dict get $result wsnm]}]]]
    if {[dict exists $result at_rail]} {
        lappend lines "${name}_at_rail = [dict get $result at_rail]"
    }
    return $lines
}

proc ::habsize::snm::main {arguments} {
    set usage "usage: tclsh habsize/snm.tcl hold|read|write QFILE QBFILE VDD\n       tclsh habsize/snm.tcl bench ?FOLDER?"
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
    if {[llength $arguments] != 4 || $command ni {hold read write}} {
        error $usage
    }
    set result [margin {*}$arguments]
    dict for {key value} $result {
        if {$key eq "at_rail"} {
            puts "at_rail = $value"
        } else {
            puts [format "%s = %.2f" $key [expr {1e3 * $value}]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::habsize::snm::main $argv} message]} {
        puts stderr "snm.tcl: $message"
        exit 1
    }
}
