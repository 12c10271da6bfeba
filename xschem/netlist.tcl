# cell schematic to a SPICE subcircuit with numeric sizes

package require Tcl 8.6

proc fail {message} {
    puts stderr "netlist.tcl: $message"
    exit 1
}

# number as written into the netlist
proc number {value} {
    return [format %.6g $value]
}

# value of one device parameter, with size names and expressions resolved
proc resolve {name params sizes {depth 0}} {
    global used

    set value [dict get $params $name]
    if {[string is double -strict $value]} {
        return $value
    }
    if {[dict exists $sizes $value]} {
        dict set used $value 1
        return [number [dict get $sizes $value]]
    }
    if {$depth > 4 || ![regexp {^'(.*)'$} $value -> expression]} {
        error "$name=$value"
    }

    # xschem's area and perimeter expressions refer to the device's own W and nf
    set words [regexp -all -inline -indices {[A-Za-z_][A-Za-z0-9_]*} $expression]
    foreach range [lreverse $words] {
        lassign $range first last
        set word [string range $expression $first $last]
        if {$word eq "int"} {
            continue
        }
        if {[dict exists $params $word]} {
            set word [expr {double([resolve $word $params $sizes [expr {$depth + 1}]])}]
        } elseif {[dict exists $sizes $word]} {
            dict set used $word 1
            set word [expr {double([dict get $sizes $word])}]
        } else {
            error "$name=$value"
        }
        set expression [string replace $expression $first $last $word]
    }
    if {[regexp {[][${}\\";]} $expression] || [catch {expr $expression} result]} {
        error "$name=$value"
    }
    return [number $result]
}

# device line with every value a number, wrapped like xschem's own lines
proc device {line sizes} {
    set pattern {([A-Za-z_][A-Za-z0-9_]*)=('[^']*'|\S+)}
    set matches [regexp -all -inline -indices $pattern $line]
    if {$matches eq {}} {
        return $line
    }
    set head [string trimright [string range $line 0 [lindex $matches 0 0]-1]]

    set params [dict create]
    foreach {whole key value} $matches {
        dict set params [string range $line {*}$key] [string range $line {*}$value]
    }

    set text $head
    set width [string length $text]
    foreach name [dict keys $params] {
        set word $name=[resolve $name $params $sizes]
        if {$width + [string length $word] > 100} {
            append text "\n+"
            set width 1
        }
        append text " " $word
        incr width [expr {[string length $word] + 1}]
    }
    return $text
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh xschem/netlist.tcl CELL OUTFILE"
    exit 1
}
lassign $argv cell outfile
set outfile [file normalize $outfile]
cd [file dirname [file dirname [file normalize [info script]]]]

set schematic xschem/$cell.sch
set sizefile sizes/$cell.param
if {![file exists $schematic]} {
    fail "$schematic: no such schematic"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
    fail "PDK_ROOT is not set"
}

# sizes
source habsize/sizes.tcl
if {[catch {::habsize::sizes::read $sizefile $cell} sizes]} {
    fail $sizes
}
set used [dict create]

# xschem netlist
file mkdir build/netlist
set raw build/netlist/$cell.xschem.spice
set log build/netlist/$cell.xschem.log
file delete $raw $log

# xschem can exit 1 without a netlist where HOME has no .xschem folder
file mkdir [file join $env(HOME) .xschem]

set setup [join [list {set undo_type memory} {set top_is_subckt 1} \
    [list append XSCHEM_LIBRARY_PATH :[file normalize xschem]]] "; "]
set command [list xschem -n -s -q -x \
    --rcfile $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
    --tcl $setup \
    -o [file normalize build/netlist] -N [file tail $raw] $schematic]
if {[catch {exec {*}$command < /dev/null >& $log} message options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        set message "exit [lindex $code 2]"
    }
    fail "$schematic: xschem failed ($message), see $log"
}
if {![file exists $raw]} {
    fail "$schematic: xschem wrote no netlist, see $log"
}
set channel [open $raw r]
set text [read $channel]
close $channel

# xschem leaves out a device whose symbol it cannot find and still exits 0
if {[regexp -line {^\*\s*(\S+).*IS MISSING} $text -> instance]} {
    fail "$schematic: symbol of $instance not found, see $raw"
}

# continuation lines joined
regsub -all {\n\+} $text " " text

# subcircuit of the cell
set body {}
set state before
foreach line [split $text \n] {
    set first [string tolower [lindex [regexp -inline {\S+} $line] 0]]
    if {$state eq "before"} {
        if {$first eq ".subckt" && [lindex [regexp -all -inline {\S+} $line] 1] eq $cell} {
            lappend body $line
            set state inside
        }
        continue
    }
    if {$first eq {} || [string index $first 0] in {* .}} {
        lappend body $line
    } elseif {[catch {device $line $sizes} resolved]} {
        fail "$schematic: [lindex [regexp -inline {\S+} $line] 0]: unresolved value $resolved"
    } else {
        lappend body $resolved
    }
    if {$first eq ".ends"} {
        set state after
        break
    }
}
if {$state eq "before"} {
    fail "$schematic: no .subckt $cell in the netlist, see $raw"
}
if {$state ne "after"} {
    fail "$schematic: no .ends of $cell in the netlist, see $raw"
}

# every size used, none left as a name
foreach name [dict keys $sizes] {
    if {![dict exists $used $name]} {
        fail "$sizefile: $name is never used in $schematic"
    }
    if {[regexp "\\m$name\\M" [join $body \n]]} {
        fail "$schematic: size $name left unreplaced"
    }
}

# netlist with its sizes
file mkdir [file dirname $outfile]
set channel [open $outfile.tmp w]
puts $channel "* generated by xschem/netlist.tcl from $schematic and $sizefile"
puts $channel [join $body \n]
close $channel
file rename -force $outfile.tmp $outfile
file delete $raw $log
