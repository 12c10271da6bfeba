# Noise-source SNM beside the rotated square, from one snm_open run.
#
# Two equal DC noise sources n sit in the opened loop, QG = Q - n and
# QBG = QB + n, so a positive n pushes a held '1' over and a negative n a held
# '0'. The noise is ramped up from -VDD and down from +VDD and read every 1 mV,
# and a lobe's margin is the noise at which its state is lost. Definitions:
# doc/ppn10t.md.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] snm.tcl]

namespace eval ::habsize::snm_open {
    # a sweep's ends may miss the rails by half a step
    variable end_tolerance 0.5e-3
    # a longer step is a missing point
    variable step_limit 1.5e-3

    # figure, mode, method
    variable figures {
        hsnm       hold  square
        rsnm       read  square
        wsnm       write square
        hsnm_noise hold  noise
        rsnm_noise read  noise
        wsnm_noise write noise
    }
}

proc ::habsize::snm_open::unmeasurable {message} {
    return -code error -level 2 -errorcode {HABSIZE SNM UNMEASURABLE} $message
}

proc ::habsize::snm_open::broken {message} {
    return -code error -level 2 -errorcode {HABSIZE SNM CURVE} $message
}

# noise file: time, noise, Q, QB, the noise running one way
proc ::habsize::snm_open::read_sweep {file} {
    set points {}
    set direction 0
    foreach row [::habsize::snm::numbers $file 4 "noise file"] {
        lassign $row number values
        lassign $values time noise q qb
        if {$points ne {}} {
            set step [expr {$noise - [lindex $points end 0]}]
            set sense [expr {$step > 0 ? 1 : ($step < 0 ? -1 : 0)}]
            if {$sense == 0 || ($direction != 0 && $sense != $direction)} {
                broken "$file:$number: noise $noise does not run one way"
            }
            set direction $sense
        }
        lappend points [list $noise $q $qb]
    }
    if {[llength $points] < 2} {
        broken "$file: fewer than two points"
    }
    return $points
}

# points within VDD of noise, which must reach both ends with no point missing
proc ::habsize::snm_open::span {points vdd} {
    variable end_tolerance
    variable step_limit

    set kept {}
    foreach point $points {
        if {abs([lindex $point 0]) <= $vdd + $end_tolerance} {
            lappend kept $point
        }
    }
    if {[llength $kept] < 2} {
        broken "no points within $vdd V of noise"
    }
    set first [lindex $kept 0 0]
    set last [lindex $kept end 0]
    if {abs(abs($first) - $vdd) > $end_tolerance || abs(abs($last) - $vdd) > $end_tolerance
            || $first * $last >= 0} {
        broken "the noise runs from $first to $last V, not from one rail to the other of $vdd V"
    }
    set previous $first
    foreach point [lrange $kept 1 end] {
        set noise [lindex $point 0]
        if {abs($noise - $previous) > $step_limit} {
            broken "no points between $previous and $noise V of noise"
        }
        set previous $noise
    }
    return $kept
}

# '1' with Q above and QB below half the supply, '0' the other way, else -
proc ::habsize::snm_open::state {q qb vdd} {
    set half [expr {$vdd / 2.0}]
    if {$q > $half && $qb < $half} {
        return 1
    }
    if {$qb > $half && $q < $half} {
        return 0
    }
    return -
}

# noise at which the sweep leaves the state it starts in; state is 1 or 0
proc ::habsize::snm_open::flip {points vdd state} {
    set points [span $points $vdd]
    set held {}
    foreach point $points {
        lassign $point noise q qb
        lappend held [state $q $qb $vdd]
    }
    set first [lindex $points 0 0]
    if {[lindex $held 0] ne $state} {
        unmeasurable "no '$state' at $first V of noise"
    }
    set index [lsearch -exact -not $held $state]
    if {$index < 0} {
        unmeasurable "the '$state' never flips within $vdd V of noise"
    }
    set back [lsearch -exact -start $index $held $state]
    if {$back >= 0} {
        unmeasurable "the '$state' is lost and found again at [lindex $points $back 0] V of noise"
    }
    return [expr {([lindex $points $index-1 0] + [lindex $points $index 0]) / 2.0}]
}

# noise margin of one mode from the up and down sweeps, in volts
proc ::habsize::snm_open::noise_margin {mode up down vdd} {
    switch -- $mode {
        hold - read {
            set lobe1 [flip $up $vdd 1]
            set lobe0 [expr {-[flip $down $vdd 0]}]
            if {$lobe1 <= 0 || $lobe0 <= 0} {
                unmeasurable "the cell holds one state only without noise"
            }
            return [dict create lobe_1 $lobe1 lobe_0 $lobe0 \
                snm [expr {min($lobe1, $lobe0)}]]
        }
        write {
            # old '1' brought back by negative noise
            if {[catch {flip $up $vdd 1} noise options]} {
                if {[string match "no '1' at *" $noise]} {
                    unmeasurable "no noise within $vdd V brings the old state back"
                }
                return -options $options $noise
            }
            if {$noise >= 0} {
                unmeasurable "the old state stays without noise, so the write fails"
            }
            return [dict create wsnm [expr {-$noise}]]
        }
        default {
            broken "unknown mode $mode, expected hold, read or write"
        }
    }
}

# bench figures from one run folder, in mV
proc ::habsize::snm_open::bench {folder vdd} {
    variable figures

    # every file first, so that a broken run prints nothing
    set inputs {}
    foreach {name mode method} $figures {
        if {$method eq "square"} {
            set curves {}
            foreach forced {q qb} {
                lappend curves [::habsize::snm::read_curve [file join $folder open_${mode}_$forced.txt] $vdd]
            }
        } else {
            set curves {}
            foreach sense {up down} {
                set file [file join $folder noise_${mode}_$sense.txt]
                set points [read_sweep $file]
                if {[catch {span $points $vdd} message]} {
                    broken "$file: $message"
                }
                lappend curves $points
            }
        }
        lappend inputs $name $mode $method $curves
    }

    set lines {}
    foreach {name mode method curves} $inputs {
        if {$method eq "square"} {
            set status [catch {::habsize::snm::margin_of $mode {*}$curves} result options]
        } else {
            set status [catch {noise_margin $mode {*}$curves $vdd} result options]
        }
        lappend lines {*}[::habsize::snm::figure_lines $name $mode $status $result $options]
    }
    return $lines
}

proc ::habsize::snm_open::main {arguments} {
    global env

    set usage "usage: tclsh habsize/snm_open.tcl bench ?FOLDER VDD?"
    if {[lindex $arguments 0] ne "bench"} {
        error $usage
    }
    if {[llength $arguments] == 3} {
        lassign $arguments - folder vdd
    } elseif {[llength $arguments] == 1 && [info exists env(SIGNOFF_DIR)]
            && [info exists env(SIGNOFF_VDD)]} {
        set folder $env(SIGNOFF_DIR)
        set vdd $env(SIGNOFF_VDD)
    } else {
        error $usage
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply $vdd is not a positive voltage"
    }
    puts [join [bench $folder $vdd] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::habsize::snm_open::main $argv} message]} {
        puts stderr "snm_open.tcl: $message"
        exit 1
    }
}
