# sign-off configuration: corners, benches and rows
#
# Reads the part of TOML that signoff/CELL.toml and its locked include are
# written in: [[table]] headers, and key = value with strings, numbers,
# booleans, one-line arrays and one-line inline tables. Any other line is an
# error, so a construct added to the configuration later is never skipped.

package require Tcl 8.6

namespace eval ::habsize::config {}

proc ::habsize::config::fail {message} {
    return -code error -level 1 -errorcode {HABSIZE CONFIG} $message
}

# one value from the start of text: {value rest}
proc ::habsize::config::value {text where} {
    set text [string trimleft $text]
    set first [string index $text 0]
    if {$first eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> body rest]} {
            fail "$where: unterminated string"
        }
        return [list [subst -nocommands -novariables $body] $rest]
    }
    if {$first eq "\["} {
        set items {}
        set text [string trimleft [string range $text 1 end]]
        while {[string index $text 0] ne "\]"} {
            if {$text eq {}} {
                fail "$where: unterminated array"
            }
            lassign [value $text $where] item text
            lappend items $item
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} {
                set text [string trimleft [string range $text 1 end]]
            } elseif {[string index $text 0] ne "\]"} {
                fail "$where: garbled array"
            }
        }
        return [list $items [string range $text 1 end]]
    }
    if {$first eq "\{"} {
        set table [dict create]
        set text [string trimleft [string range $text 1 end]]
        while {[string index $text 0] ne "\}"} {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $text -> key text]} {
                fail "$where: garbled inline table"
            }
            if {[dict exists $table $key]} {
                fail "$where: $key given twice in an inline table"
            }
            lassign [value $text $where] item text
            dict set table $key $item
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} {
                set text [string trimleft [string range $text 1 end]]
            } elseif {[string index $text 0] ne "\}"} {
                fail "$where: garbled inline table"
            }
        }
        return [list $table [string range $text 1 end]]
    }
    if {[regexp {^(true|false)(.*)$} $text -> word rest]} {
        return [list [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(.*)$} $text -> number rest]} {
        return [list $number $rest]
    }
    fail "$where: unreadable value"
}

# one file: list of {table-name entry line}, entry a dict, "" the top level
proc ::habsize::config::parse {file} {
    if {[catch {open $file r} channel]} {
        fail "$file: cannot read"
    }
    set text [::read $channel]
    close $channel

    set entries {}
    set name {}
    set entry [dict create]
    set start 1
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$file:$number"
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([a-z_.]+)\]\]$} $line -> table]} {
            lappend entries $name $entry $start
            set name $table
            set entry [dict create]
            set start $number
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*)\s*=(.*)$} $line -> key rest]} {
            fail "$where: unreadable line"
        }
        lassign [value $rest $where] item rest
        set rest [string trim $rest]
        if {$rest ne {} && [string index $rest 0] ne "#"} {
            fail "$where: text after the value"
        }
        if {[dict exists $entry $key]} {
            fail "$where: $key given twice"
        }
        dict set entry $key $item
    }
    lappend entries $name $entry $start
    return $entries
}

# whole configuration, included files first:
# dict of corners, benches and cells (name -> entry), specs and faults (lists)
proc ::habsize::config::read {root file} {
    set config [dict create corners {} benches {} specs {} cells {} faults {}]
    foreach {table entry where} [entries $root $file {}] {
        switch -- $table {
            {} {}
            corner - bench - cell {
                if {![dict exists $entry name]} {
                    fail "$where: a \[\[$table\]\] without a name"
                }
                set key [dict get {corner corners bench benches cell cells} $table]
                set name [dict get $entry name]
                if {[dict exists $config $key $name]} {
                    fail "$where: $table $name given twice"
                }
                dict set config $key $name $entry
            }
            spec {
                if {![dict exists $entry name] || ![dict exists $entry figure]} {
                    fail "$where: a \[\[spec\]\] without a name or figure"
                }
                dict lappend config specs $entry
            }
            fault {
                dict lappend config faults $entry
            }
            default {
                fail "$where: unknown table \[\[$table\]\]"
            }
        }
    }
    return $config
}

# entries of a file as {table entry file ...}, its includes' ahead of its own
proc ::habsize::config::entries {root file seen} {
    if {$file in $seen} {
        fail "$file: included twice"
    }
    lappend seen $file
    set own {}
    set included {}
    foreach {table entry line} [parse [file join $root $file]] {
        if {$table eq {} && [dict exists $entry include]} {
            foreach name [dict get $entry include] {
                lappend included {*}[entries $root $name $seen]
            }
        }
        lappend own $table $entry $file:$line
    }
    return [concat $included $own]
}

# the cell that a row judges; a row without one judges the bitcell
proc ::habsize::config::row_cell {row default} {
    if {[dict exists $row cell]} {
        return [dict get $row cell]
    }
    return $default
}

# benches whose figures a row of the cell takes, in the order of first use;
# with sampled 1, only rows judged over mismatch samples
proc ::habsize::config::cell_benches {config cell {sampled 0}} {
    set names {}
    foreach row [dict get $config specs] {
        if {[row_cell $row $cell] ne $cell || ($sampled && ![dict exists $row samples])} {
            continue
        }
        set bench [lindex [split [dict get $row figure] .] 0]
        if {[dict exists $config benches $bench] && $bench ni $names} {
            lappend names $bench
        }
    }
    return $names
}

# sense of a figure from its bounded rows: min, max, or "" where none bounds it
proc ::habsize::config::sense {config figure} {
    set senses {}
    foreach row [dict get $config specs] {
        if {[dict get $row figure] ne $figure} {
            continue
        }
        foreach bound {min max} {
            if {[dict exists $row $bound] && $bound ni $senses} {
                lappend senses $bound
            }
        }
    }
    if {[llength $senses] > 1} {
        fail "$figure is bounded from below and from above"
    }
    return [lindex $senses 0]
}

package provide habsize::config 0.1
