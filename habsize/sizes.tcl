# size files of the bitcells

package require Tcl 8.6

namespace eval ::habsize::sizes {
    # device type of each W/L pair, in parameter order
    variable devices {
        ppn10t {
            pd nfet_01v8_lvt
            pu pfet_01v8_lvt
            px pfet_01v8_lvt
            pg nfet_01v8_lvt
            ra nfet_01v8
            rd nfet_01v8
        }
        sram6t {
            pd nfet_01v8_lvt
            pu pfet_01v8_lvt
            pg nfet_01v8_lvt
        }
    }

    # smallest W and L in um, by device type
    # the kit has no model of any of the three below W 0.42
    variable limits {
        {*     w 0.42 "where the kit has no model"}
        {*     l 0.15 "the kit minimum for nfet_01v8"}
        {*_lvt l 0.35 "the shortest low-threshold length allowed"}
    }
    variable grid 0.005
    variable tolerance 1e-9
}

proc ::habsize::sizes::fail {message} {
    error $message {} {HABSIZE SIZES}
}

proc ::habsize::sizes::pairs {cell} {
    variable devices
    if {![dict exists $devices $cell]} {
        fail "unknown cell $cell"
    }
    return [dict get $devices $cell]
}

proc ::habsize::sizes::params {cell} {
    set names {}
    foreach pair [dict keys [pairs $cell]] {
        lappend names w$pair l$pair
    }
    return $names
}

proc ::habsize::sizes::device {cell pair} {
    set types [pairs $cell]
    if {![dict exists $types $pair]} {
        fail "unknown device pair $pair of $cell"
    }
    return sky130_fd_pr__[dict get $types $pair]
}

proc ::habsize::sizes::read {file {cell {}}} {
    variable limits
    variable tolerance

    if {$cell eq {}} {
        set cell [file rootname [file tail $file]]
    }
    if {[catch {params $cell} names]} {
        fail "$file: $names"
    }

    # whole file
    if {[catch {
        set channel [open $file r]
        try {
            set text [::read $channel]
        } finally {
            close $channel
        }
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POSIX"} {
            set message [lindex $code end]
        }
        fail "$file: cannot read: $message"
    }

    # .param lines
    set values [dict create]
    set lines [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne ".param" || [llength $words] < 2} {
            fail "$file:$number: garbled line"
        }
        foreach word [lrange $words 1 end] {
            if {![regexp {^([a-z][a-z0-9_]*)=(.*)$} $word -> name text]} {
                fail "$file:$number: garbled line, $word is not name=value"
            }
            # scan, not expr, so that 010 is ten and not octal
            if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
                    || [scan $text %g value] != 1 || $value <= 0} {
                fail "$file:$number: garbled line, $name=$text is not a positive number"
            }
            if {$name ni $names} {
                fail "$file:$number: unknown parameter $name"
            }
            if {[dict exists $lines $name]} {
                fail "$file:$number: repeated parameter $name, first on line [dict get $lines $name]"
            }
            dict set values $name $value
            dict set lines $name $number
        }
    }

    # every parameter once
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$file: missing parameter $name"
        }
    }

    # kit and project limits
    dict for {pair type} [pairs $cell] {
        foreach rule $limits {
            lassign $rule pattern dimension limit reason
            set name $dimension$pair
            set value [dict get $values $name]
            if {[string match $pattern $type] && $value < $limit - $tolerance} {
                fail "$file:[dict get $lines $name]: $name $value um is below $limit um, $reason"
            }
        }
    }

    set sizes [dict create]
    foreach name $names {
        dict set sizes $name [dict get $values $name]
    }
    return $sizes
}

# smallest allowed value of one parameter: limit and reason
proc ::habsize::sizes::smallest {cell name} {
    variable limits
    set dimension [string index $name 0]
    set type [dict get [pairs $cell] [string range $name 1 end]]
    set best {0 {}}
    foreach rule $limits {
        lassign $rule pattern ruled limit reason
        if {$ruled eq $dimension && [string match $pattern $type] && $limit > [lindex $best 0]} {
            set best [list $limit $reason]
        }
    }
    return $best
}

# a least size up to the 5 nm grid, then raised to the limit
proc ::habsize::sizes::snap {cell name value} {
    variable grid
    if {![string is double -strict $value] || $value <= 0 || $value > 1e3} {
        fail "$name: $value is not a size in um"
    }
    set steps [expr {int(ceil($value / $grid - 1e-3))}]
    set snapped [expr {$steps * $grid}]
    lassign [smallest $cell $name] limit reason
    if {$snapped < $limit - 1e-9} {
        return [list $limit "raised to $limit um, $reason"]
    }
    return [list [decimal $snapped] {}]
}

# number as the size file writes it
proc ::habsize::sizes::decimal {value} {
    set text [format %.3f $value]
    regsub {0+$} $text {} text
    regsub {\.$} $text {} text
    return $text
}

# whole file through a temporary one, checked before it replaces the old
proc ::habsize::sizes::write {file cell sizes header} {
    set lines {}
    foreach line [split $header \n] {
        lappend lines "* $line"
    }
    dict for {pair type} [pairs $cell] {
        foreach name [list w$pair l$pair] {
            if {![dict exists $sizes $name]} {
                fail "$file: no $name to write"
            }
        }
        lappend lines ".param w$pair=[decimal [dict get $sizes w$pair]] l$pair=[decimal [dict get $sizes l$pair]]"
    }
    set temporary [file join [file dirname $file] .[file tail $file].[pid]]
    try {
        set channel [open $temporary w]
        try {
            puts $channel [join $lines \n]
        } finally {
            close $channel
        }
        set written [read $temporary $cell]
        dict for {name value} $written {
            if {abs($value - [dict get $sizes $name]) > 1e-9} {
                fail "$file: $name [dict get $sizes $name] reads back as $value"
            }
        }
        file rename -force $temporary $file
    } on error {message options} {
        file delete $temporary
        return -options $options [string map [list $temporary $file] $message]
    }
    return $written
}

package provide habsize::sizes 0.1

# script mode
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] ni {1 2}} {
        puts stderr "usage: tclsh sizes.tcl FILE ?CELL?"
        exit 1
    }
    if {[catch {::habsize::sizes::read {*}$::argv} sizes]} {
        puts stderr $sizes
        exit 1
    }
    dict for {name value} $sizes {
        puts "$name $value"
    }
    exit 0
}
