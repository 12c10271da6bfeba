# Hold SNM of the three PX gate readings of the node_x bench.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] snm.tcl]

namespace eval ::habsize::node_x {
    variable readings {vss input output}
}

proc ::habsize::node_x::bench {folder vdd} {
    variable readings

    # every curve file first, so that a broken run prints nothing
    set inputs {}
    foreach reading $readings {
        set curves {}
        foreach forced {q qb} {
            set file [file join $folder node_x_${reading}_$forced.txt]
            lappend curves [::habsize::snm::read_curve $file $vdd]
        }
        lappend inputs $reading $curves
    }

    set lines {}
    foreach {reading curves} $inputs {
        set name hsnm_$reading
        if {[catch {::habsize::snm::margin_of hold {*}$curves} result options]} {
            if {[dict get $options -errorcode] ne {HABSIZE SNM UNMEASURABLE}} {
                return -options $options $result
            }
            lappend lines "$name = failed" "$name: $result"
        } else {
            lappend lines [format "%s = %.2f" $name [expr {1e3 * [dict get $result snm]}]]
        }
    }
    return $lines
}

proc ::habsize::node_x::main {arguments} {
    set usage "usage: tclsh habsize/node_x.tcl ?FOLDER VDD?"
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
    if {[catch {::habsize::node_x::main $argv} message]} {
        puts stderr "node_x.tcl: $message"
        exit 1
    }
}
