# Figures and curves of two bench runs side by side.

package require Tcl 8.6

namespace eval ::habsize::compare {}

proc ::habsize::compare::broken {message} {
    return -code error -level 2 -errorcode {HABSIZE COMPARE} $message
}

proc ::habsize::compare::slurp {file} {
    if {![file isfile $file]} {
        broken "$file: no such file"
    }
    if {[catch {open $file r} channel]} {
        broken "$file: cannot read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# figures printed by a bench script: name -> number, or failed with its reason
proc ::habsize::compare::printed {file} {
    set figures [dict create]
    set reasons [dict create]
    set number 0
    foreach line [split [slurp $file] \n] {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                broken "$file:$number: $name printed twice"
            }
            if {$value ne "failed" && ![string is double -strict $value]} {
                broken "$file:$number: not a figure: $line"
            }
            dict set figures $name $value
        } elseif {[regexp {^(\w+): (.+)$} $line -> name reason]} {
            dict set reasons $name $reason
        } else {
            broken "$file:$number: not a figure or a reason: [string range $line 0 60]"
        }
    }
    dict for {name value} $figures {
        if {$value eq "failed"} {
            if {![dict exists $reasons $name]} {
                broken "$file: $name failed without a reason"
            }
            dict set figures $name [list failed [dict get $reasons $name]]
        }
    }
    dict for {name reason} $reasons {
        if {![dict exists $figures $name] || [lindex [dict get $figures $name] 0] ne "failed"} {
            broken "$file: a reason for $name, which did not fail"
        }
    }
    return $figures
}

# one number printed once in an ngspice log
proc ::habsize::compare::logged {file name} {
    set found [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)\\s*\$" [slurp $file]]
    if {[llength $found] != 2} {
        broken "$file: $name printed [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        broken "$file: $name = $value is not a number"
    }
    return $value
}

# one figure of a printed dict, or an error naming the file
proc ::habsize::compare::figure {figures name file} {
    if {![dict exists $figures $name]} {
        broken "$file: no $name"
    }
    return [dict get $figures $name]
}

# two figures within limit of each other; a failed one never agrees
proc ::habsize::compare::agree {first second limit} {
    foreach value [list $first $second] {
        if {[lindex $value 0] eq "failed"} {
            return 0
        }
        if {![string is double -strict $value]} {
            broken "not a figure: $value"
        }
    }
    return [expr {abs($first - $second) <= $limit}]
}

# curve file of two columns on a rising first column
proc ::habsize::compare::curve {file} {
    set points {}
    set number 0
    foreach line [split [slurp $file] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {}} {
            continue
        }
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]]} {
            broken "$file:$number: not a line of two numbers: [string range $line 0 60]"
        }
        if {$points ne {} && [lindex $words 0] <= [lindex $points end 0]} {
            broken "$file:$number: the swept voltage does not rise"
        }
        lappend points $words
    }
    if {[llength $points] < 2} {
        broken "$file: fewer than two points"
    }
    return $points
}

# largest difference of the read voltage between two curves on one grid,
# as {volts swept-voltage}
proc ::habsize::compare::curve_gap {filea fileb} {
    set first [curve $filea]
    set second [curve $fileb]
    if {[llength $first] != [llength $second]} {
        broken "$filea has [llength $first] points, $fileb [llength $second]"
    }
    set largest -1.0
    set where {}
    foreach a $first b $second {
        lassign $a xa ya
        lassign $b xb yb
        if {abs($xa - $xb) > 1e-6} {
            broken "$filea and $fileb are swept on different grids ($xa and $xb V)"
        }
        set gap [expr {abs($ya - $yb)}]
        if {$gap > $largest} {
            set largest $gap
            set where $xa
        }
    }
    return [list $largest $where]
}
