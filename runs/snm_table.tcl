# snm figures of a signoff run folder as markdown tables
#
# usage: tclsh runs/snm_table.tcl ?build/signoff/ppn10t/spec?

package require Tcl 8.6
package require csv

set folder [expr {$argc ? [lindex $argv 0] : "build/signoff/ppn10t/spec"}]
set corners {tt ss ff sf fs}
set figures {hsnm rsnm wsnm hsnm_0v9 rsnm_0v9 wsnm_0v9 hsnm_0v6}

proc fail {message} {
    puts stderr "snm_table.tcl: $message"
    exit 1
}

# figures printed by one run's post script
proc printed {run} {
    set file [file join $run post.log]
    if {[catch {open $file r} channel]} {
        fail "$file: cannot read"
    }
    set values [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {$value ne "failed" && ![string is double -strict $value]} {
                fail "$file: $line"
            }
            dict set values $name $value
        }
    }
    close $channel
    foreach name $::figures {
        if {![dict exists $values $name]} {
            fail "$file: no $name"
        }
    }
    foreach name {wsnm wsnm_0v9} {
        if {[dict get $values $name] eq "failed"} {
            continue
        }
        if {![dict exists $values ${name}_at_rail] || [dict get $values ${name}_at_rail] ni {0 1}} {
            fail "$file: no ${name}_at_rail of 0 or 1"
        }
    }
    return $values
}

# a write figure on the rail line is an upper bound
proc shown {values name} {
    set value [dict get $values $name]
    if {$value eq "failed"} {
        return none
    }
    if {[dict exists $values ${name}_at_rail] && [dict get $values ${name}_at_rail]} {
        return "≤ $value"
    }
    return $value
}

# nominal devices
set out {}
lappend out "| Corner | [join $figures { | }] |"
lappend out "|[string repeat ---| [expr {[llength $figures] + 1}]]"
foreach corner $corners {
    set values [printed [file join $folder snm $corner]]
    set row [list $corner]
    foreach name $figures {
        lappend row [shown $values $name]
    }
    lappend out "| [join $row { | }] |"
}
lappend out {}

# mean minus three sigma, as signoff wrote it
set file [file join $folder values.csv]
if {[catch {open $file r} channel]} {
    fail "$file: cannot read"
}
set lows [dict create]
foreach line [lrange [split [string trim [read $channel]] \n] 1 end] {
    lassign [::csv::split $line] row where value
    if {[regexp {^(\w+), 3sigma of (\d+) samples$} $where -> corner count]} {
        if {![string is double -strict $value]} {
            fail "$file: $line"
        }
        if {![dict exists $lows $row $corner] || $value < [dict get $lows $row $corner]} {
            dict set lows $row $corner $value
        }
    }
}
close $channel

# mean-3σ, samples with a WSNM and those on the rail line
lappend out "| Corner | hsnm mean-3σ | wsnm mean-3σ | hsnm_0v9 mean-3σ | wsnm_0v9 mean-3σ | hsnm_0v6 mean-3σ | samples with a wsnm | wsnm / wsnm_0v9 on the rail line | wsnm range |"
lappend out "|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set runs [lsort -dictionary [glob -nocomplain -directory [file join $folder snm] ${corner}_sample_*]]
    if {$runs eq {}} {
        fail "[file join $folder snm]: no samples at $corner"
    }
    set measured {}
    set failed [dict create wsnm 0 wsnm_0v9 0]
    set marked [dict create wsnm 0 wsnm_0v9 0]
    foreach run $runs {
        set values [printed $run]
        foreach name {wsnm wsnm_0v9} {
            if {[dict get $values $name] eq "failed"} {
                dict incr failed $name
            } elseif {[dict get $values ${name}_at_rail]} {
                dict incr marked $name
            }
        }
        if {[dict get $values wsnm] ne "failed"} {
            lappend measured [dict get $values wsnm]
        }
    }

    # signoff leaves out the 3-sigma line of a row with a failed sample
    set row [list $corner]
    foreach name {hsnm wsnm hsnm_0v9 wsnm_0v9 retention_0v6} {
        if {[dict exists $lows $name $corner]} {
            lappend row [format %.1f [dict get $lows $name $corner]]
        } elseif {[dict exists $failed $name] && [dict get $failed $name] > 0} {
            lappend row none
        } else {
            fail "$file: no $name at $corner"
        }
    }
    lappend row "[llength $measured] of [llength $runs]"
    lappend row "[dict get $marked wsnm] / [dict get $marked wsnm_0v9]"
    if {$measured eq {}} {
        lappend row none
    } else {
        set measured [lsort -real $measured]
        lappend row "[lindex $measured 0] to [lindex $measured end]"
    }
    lappend out "| [join $row { | }] |"
}
puts [join $out \n]
