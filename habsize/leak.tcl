# Hold leakage of the leak bench, and its hand estimate from off currents.
#
# The bench writes each stored state, holds it and leaves Q, QB and the summed
# supply and bitline current of both states in leak.txt. The post script
# checks each state and that the current has settled, and prints both states
# and the larger. The hand estimate sums the off currents of the devices that
# are off in hold.
#
# usage: tclsh habsize/leak.tcl ?FOLDER VDD?     as the leak bench's post script

package require Tcl 8.6

namespace eval ::habsize::leak {
    variable names {q_0 qb_0 early_0 ileak_0 q_1 qb_1 early_1 ileak_1}
    variable low 0.1      ;# of VDD, most for a stored '0'
    variable high 0.9     ;# of VDD, least for a stored '1'
    variable drift 0.01   ;# most change of the current over the last 10 us

    # devices off in hold with either state, by role of habsize first
    variable off {
        pg "write access, bitline at VDD over a '0'"
        pd "pull-down under a '1'"
        pu "upper pull-up over a '0'"
        ra "read access, RBL at VDD"
    }
}

proc ::habsize::leak::broken {message} {
    return -code error -level 2 -errorcode {HABSIZE LEAK} $message
}

# values of leak.txt, every name once
proc ::habsize::leak::values {file} {
    variable names
    if {[catch {open $file r} channel]} {
        broken "$file: cannot read"
    }
    set text [read $channel]
    close $channel

    set values [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            broken "$file: unparsed line: [string trim $line]"
        }
        if {$name ni $names} {
            broken "$file: unknown value $name"
        }
        if {[dict exists $values $name]} {
            broken "$file: $name given twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            broken "$file: $name = $value is not a number"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            broken "$file: no $name, did a measure fail?"
        }
    }
    return $values
}

# stored state: Q and QB on the right sides of VDD
proc ::habsize::leak::state {bit q qb vdd} {
    variable low
    variable high
    if {$bit} {
        set right [expr {$q >= $high * $vdd && $qb <= $low * $vdd}]
    } else {
        set right [expr {$q <= $low * $vdd && $qb >= $high * $vdd}]
    }
    if {!$right} {
        broken [format "state '%d' not held: Q %.4g V and QB %.4g V at VDD %s V" $bit $q $qb $vdd]
    }
}

# the current has stopped moving and flows the right way
proc ::habsize::leak::settled {bit early late} {
    variable drift
    if {$late <= 0} {
        broken [format "state '%d': %.6g pA drawn, not a leakage" $bit $late]
    }
    if {abs($late - $early) > $drift * $late} {
        broken [format "state '%d': current still moving, %.6g pA then %.6g pA at the end of the hold" $bit $early $late]
    }
}

proc ::habsize::leak::larger {first second} {
    expr {$second > $first ? $second : $first}
}

proc ::habsize::leak::bench {folder vdd} {
    set values [values [file join $folder leak.txt]]
    foreach bit {0 1} {
        state $bit [dict get $values q_$bit] [dict get $values qb_$bit] $vdd
        settled $bit [dict get $values early_$bit] [dict get $values ileak_$bit]
    }
    set zero [dict get $values ileak_0]
    set one [dict get $values ileak_1]
    return [list [format "ileak_0 = %.6g" $zero] [format "ileak_1 = %.6g" $one] \
        [format "ileak = %.6g" [larger $zero $one]]]
}

# ----- hand estimate

# sum of the off currents, A; constants: role -> dict with ioff
proc ::habsize::leak::hand {constants} {
    variable off
    set total 0.0
    set parts {}
    foreach {role why} $off {
        if {![dict exists $constants $role ioff]} {
            broken "no off current of $role"
        }
        set current [dict get $constants $role ioff]
        if {![string is double -strict $current] || $current < 0} {
            broken "off current of $role is $current"
        }
        set total [expr {$total + $current}]
        lappend parts $role $current
    }
    return [dict create total $total parts $parts]
}

proc ::habsize::leak::main {arguments} {
    set usage "usage: tclsh habsize/leak.tcl ?FOLDER VDD?"
    if {[llength $arguments] == 2} {
        lassign $arguments folder vdd
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)] && [info exists ::env(SIGNOFF_VDD)]} {
        set folder $::env(SIGNOFF_DIR)
        set vdd $::env(SIGNOFF_VDD)
    } else {
        error $usage
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "VDD $vdd is not a supply voltage"
    }
    puts [join [bench $folder $vdd] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::habsize::leak::main $argv} message]} {
        puts stderr "leak.tcl: $message"
        exit 1
    }
}
