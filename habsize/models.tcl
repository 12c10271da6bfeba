# trimmed model files, one a corner, in a cache outside the repository
#
# A file holds the .param lines of the corner's section of the kit's
# sky130.lib.spice, its parameter files and models_global.spice whole, and of
# models_fet.spice only the subcircuits of the device types that the cells use.
# The discrete, bipolar, diode, resistor and capacitor models are left out.
# Its last line carries the sha256 of the rest, and its head the size and time
# of every kit file it was cut from, so a damaged file or a changed kit is
# written again and never used. A command checks each file the first time
# it uses it.

package require Tcl 8.6

namespace eval ::habsize::models {
    variable devices {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
    variable corners {tt ss ff sf fs}
    variable kept {parameters_fet_*.spice parameters_res_*.spice parameters_cap_*.spice models_global.spice}
    variable cut models_fet.spice
    variable end "* habsize models end, sha256"
    variable ready {} ;# files checked in this process
}

proc ::habsize::models::fail {message} {
    return -code error -level 1 -errorcode {HABSIZE MODELS} $message
}

proc ::habsize::models::slurp {file} {
    if {[catch {open $file r} channel]} {
        fail "$file: cannot read"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc ::habsize::models::library {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
        fail "PDK_ROOT is not set"
    }
    set file [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $file]} {
        fail "$file: no kit library; is PDK_ROOT right?"
    }
    return $file
}

proc ::habsize::models::folder {} {
    global env
    if {[info exists env(XDG_CACHE_HOME)] && $env(XDG_CACHE_HOME) ne {}} {
        return [file join $env(XDG_CACHE_HOME) habsize models]
    }
    if {![info exists env(HOME)] || $env(HOME) eq {}} {
        fail "neither XDG_CACHE_HOME nor HOME is set, so there is no cache folder"
    }
    return [file join $env(HOME) .cache habsize models]
}

proc ::habsize::models::sha256 {text} {
    if {[catch {exec sha256sum << $text} digest]} {
        fail "sha256sum: $digest"
    }
    return [lindex $digest 0]
}

# section name of a corner
proc ::habsize::models::section {corner mismatch} {
    variable corners
    if {$corner ni $corners} {
        fail "unknown corner $corner; corners: [join $corners {, }]"
    }
    if {$mismatch} {
        return ${corner}_mm
    }
    return $corner
}

# lines of one section: {params includes}, includes as whole paths
proc ::habsize::models::read_section {file name} {
    set text [slurp $file]
    if {![regexp -line -indices "^\\.lib $name\[ \t\]*\$" $text start]
            || ![regexp -line -indices -start [lindex $start 1] "^\\.endl" $text stop]} {
        fail "$file: no section $name"
    }
    set body [string range $text [lindex $start 1]+1 [lindex $stop 0]-1]
    set params {}
    set includes {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .param {
                lappend params [string trim $line]
            }
            .include {
                lappend includes [file join [file dirname $file] [string trim [lindex $words 1] "\"'"]]
            }
            .lib {
                fail "$file: section $name calls section [lindex $words 2], which the cache cannot follow"
            }
        }
    }
    if {$params eq {} || $includes eq {}} {
        fail "$file: section $name has no parameters or no includes"
    }
    return [list $params $includes]
}

# one subcircuit of a model file, .subckt to .ends
proc ::habsize::models::subcircuit {text name file} {
    set found [regexp -all -inline -line -nocase -- "^\\.subckt\\s+$name\\s" $text]
    if {[llength $found] != 1} {
        fail "$file: [llength $found] subcircuits $name, expected one"
    }
    if {![regexp -line -indices -- "^\\.subckt\\s+$name\\s" $text start]
            || ![regexp -line -indices -start [lindex $start 0] -- "^\\.ends\\s+$name\\s*\$" $text stop]} {
        fail "$file: no .ends of $name"
    }
    return [string range $text [lindex $start 0] [lindex $stop 1]]
}

# size and time of each source, as the file's head records them
proc ::habsize::models::stamp {files} {
    set lines {}
    foreach file $files {
        file stat $file info
        lappend lines "* source $file $info(size) $info(mtime)"
    }
    return $lines
}

# text of the trimmed file of one section
proc ::habsize::models::build {corner mismatch} {
    variable devices
    variable kept
    variable cut
    variable end

    set library [library]
    set name [section $corner $mismatch]
    lassign [read_section $library $name] params includes

    set body {}
    set sources [list $library]
    set trimmed 0
    foreach file $includes {
        set tail [file tail $file]
        set keep 0
        foreach pattern $kept {
            if {[string match $pattern $tail]} {
                set keep 1
            }
        }
        if {$keep} {
            lappend body "* $tail" [string trimright [slurp $file]]
            lappend sources $file
        } elseif {$tail eq $cut} {
            set text [slurp $file]
            foreach device $devices {
                lappend body "* $device of $tail" [subcircuit $text $device $file]
            }
            lappend sources $file
            set trimmed 1
        }
    }
    if {!$trimmed} {
        fail "$library: section $name includes no $cut"
    }

    set head [list "* habsize models: section $name of $library" "* devices $devices"]
    lappend head {*}[stamp $sources]
    set text [join [concat $head $params $body] \n]\n
    return "$text$end [sha256 $text]\n"
}

# problem with a cached file, or "" where it can be used
proc ::habsize::models::check {file corner mismatch} {
    variable devices
    variable end

    if {![file exists $file]} {
        return "missing"
    }
    if {[catch {slurp $file} text]} {
        return "unreadable"
    }
    set cut [string last "\n$end " $text]
    if {$cut < 0 || [string index $text end] ne "\n"} {
        return "no end line, cut short"
    }
    set body [string range $text 0 $cut]
    set digest [string trim [string range $text [expr {$cut + [string length $end] + 2}] end]]
    if {$digest ne [sha256 $body]} {
        return "sha256 differs, garbled"
    }
    set lines [split $body \n]
    set name [section $corner $mismatch]
    if {[lindex $lines 0] ne "* habsize models: section $name of [library]"
            || [lindex $lines 1] ne "* devices $devices"} {
        return "made for another section or other devices"
    }
    foreach line $lines {
        if {[regexp {^\* source (\S+) (\d+) (\d+)$} $line -> source size mtime]} {
            if {![file exists $source] || [stamp [list $source]] ne [list $line]} {
                return "kit file $source changed"
            }
        }
    }
    return {}
}

# path of the trimmed file of a corner, written anew where it cannot be used
proc ::habsize::models::file_of {corner mismatch} {
    variable ready
    set name [section $corner $mismatch]
    set folder [folder]
    set file [file join $folder $name.spice]
    if {[dict exists $ready $file]} {
        return $file
    }
    set problem [check $file $corner $mismatch]
    if {$problem eq {}} {
        dict set ready $file 1
        return $file
    }
    if {$problem ne "missing"} {
        puts "habsize: model cache $file: $problem; written again"
    }
    file mkdir $folder
    set temporary $file.[pid]
    set channel [open $temporary w]
    puts -nonewline $channel [build $corner $mismatch]
    close $channel
    file rename -force $temporary $file
    set problem [check $file $corner $mismatch]
    if {$problem ne {}} {
        fail "$file: $problem just after writing"
    }
    dict set ready $file 1
    return $file
}

package provide habsize::models 0.1
