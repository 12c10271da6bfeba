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
    variable limits {
        {*             w 0.36 "the kit minimum for nfet_01v8"}
        {*             l 0.15 "the kit minimum for nfet_01v8"}
        {*_lvt         l 0.35 "the shortest low-threshold length allowed"}
        {nfet_01v8_lvt w 0.42 "where nfet_01v8_lvt has no model"}
    }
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
