# Bench-only variants of the PPN10T schematic netlist, and a bench run on them.
#
# The variants are derived from the netlist that signoff hands a command bench,
# so they carry the run's sizes and the seed's mismatch draw. The extracted
# cell has no device names to derive from, so only schematic runs can use them.
#
# usage: tclsh habsize/variant.tcl derive KIND CELL.spice OUTFILE
#        tclsh habsize/variant.tcl run DECK KIND ?KIND ...?

package require Tcl 8.6

namespace eval ::habsize::variant {
    # device -> {old gate, new gate}, and ports added
    variable kinds {
        open      {gates {XPUL {Q QG} XPDL {Q QG} XPUR {QB QBG} XPDR {QB QBG}} ports {QG QBG}}
        px_input  {gates {XPXL {VSS Q} XPXR {VSS QB}} ports {}}
        px_output {gates {XPXL {VSS QB} XPXR {VSS Q}} ports {}}
    }
}

proc ::habsize::variant::broken {message} {
    return -code error -level 2 -errorcode {HABSIZE VARIANT} $message
}

# subcircuit ppn10t_KIND from the text of a netlist holding ppn10t
proc ::habsize::variant::derive {kind text} {
    variable kinds

    if {![dict exists $kinds $kind]} {
        broken "unknown variant $kind, expected one of [join [dict keys $kinds] {, }]"
    }
    set gates [dict get $kinds $kind gates]

    # continuation lines joined
    regsub -all {\n\+} $text { } text

    set out [list "* ppn10t_$kind, derived by habsize/variant.tcl"]
    set inside 0
    set found 0
    set moved {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq {} || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt" && [lindex $words 1] eq "ppn10t"} {
            if {$found} {
                broken "ppn10t is defined twice"
            }
            set inside 1
            set found 1
            lappend out [join [list .subckt ppn10t_$kind {*}[lrange $words 2 end] \
                {*}[dict get $kinds $kind ports]]]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            lappend out .ends
            set inside 0
            continue
        }
        if {$first eq ".subckt"} {
            broken "ppn10t holds a nested subcircuit [lindex $words 1]"
        }

        # X drain gate source bulk model
        set name [string toupper [lindex $words 0]]
        if {[dict exists $gates $name]} {
            lassign [dict get $gates $name] old new
            if {[lindex $words 2] ne $old} {
                broken "[lindex $words 0] has its gate on [lindex $words 2], not on $old"
            }
            set line [join [lreplace $words 2 2 $new]]
            lappend moved $name
        }
        lappend out $line
    }
    if {!$found} {
        broken "no subcircuit ppn10t"
    }
    if {$inside} {
        broken "no .ends of ppn10t"
    }
    if {[lsort $moved] ne [lsort [dict keys $gates]]} {
        broken "moved the gates of [lsort $moved], not of [lsort [dict keys $gates]]; is this the schematic netlist?"
    }
    return [join $out \n]
}

proc ::habsize::variant::slurp {file} {
    if {[catch {open $file r} channel]} {
        broken "$file: cannot read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# run DECK in $SIGNOFF_DIR with the variants in place of the cell
proc ::habsize::variant::run {deck kinds} {
    global env

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq {}} {
            broken "$name is not set; run as a signoff command bench"
        }
    }
    set cells [slurp $env(SIGNOFF_NETLIST)]
    set lines [split [string trimright [slurp $deck]] \n]
    if {[llength $lines] < 2 || [string tolower [lindex $lines end]] ne ".end"} {
        broken "$deck: no .end at its end"
    }

    set text [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)"]
    foreach kind $kinds {
        lappend text [derive $kind $cells]
    }
    lappend text {*}[lrange $lines 1 end]

    ngspice $env(SIGNOFF_DIR) run [join $text \n]
}

# deck text run by ngspice in a folder as NAME.sp, its output in NAME.log
proc ::habsize::variant::ngspice {folder name text} {
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel

    # ngspice output stays out of the figures
    set status [catch {
        exec sh -c {cd "$0" && exec ngspice -b "$1.sp" > "$1.log" 2>&1} $folder $name
    } message]
    set log [slurp [file join $folder $name.log]]
    if {$status} {
        broken "ngspice failed ($message), see [file join $folder $name.log]"
    }
    if {[regexp -line {^\s*(Error|ERROR|error)\M.*$} $log line]} {
        broken "ngspice: $line"
    }
    return $log
}

proc ::habsize::variant::main {arguments} {
    set usage "usage: tclsh habsize/variant.tcl derive KIND CELL.spice OUTFILE\n       tclsh habsize/variant.tcl run DECK KIND ?KIND ...?"
    switch -- [lindex $arguments 0] {
        derive {
            if {[llength $arguments] != 4} {
                error $usage
            }
            lassign $arguments - kind infile outfile
            set text [derive $kind [slurp $infile]]
            file mkdir [file dirname $outfile]
            set channel [open $outfile w]
            puts $channel $text
            close $channel
        }
        run {
            if {[llength $arguments] < 3} {
                error $usage
            }
            run [lindex $arguments 1] [lrange $arguments 2 end]
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::habsize::variant::main $argv} message]} {
        puts stderr "variant.tcl: $message"
        exit 1
    }
}
