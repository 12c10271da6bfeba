# habsize help: the list of commands and each command's usage

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# exit code, stdout and stderr
proc habsize {args} {
    global root
    set channel [file tempfile errors]
    close $channel
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $root bin habsize] {*}$args 2> $errors} output options]} {
        lassign [dict get $options -errorcode] class pid status
        if {$class ne "CHILDSTATUS"} {
            file delete $errors
            return -options $options $output
        }
        set code $status
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors r]
    set message [string trimright [read $channel] \n]
    close $channel
    file delete $errors
    return [list $code $output $message]
}

# command names, from the lines of the list
proc names {text} {
    lmap line [lsearch -all -inline -regexp [split $text \n] {^  \S}] {lindex $line 0}
}

test help-list {help, -h and --help give the same list with every command} -body {
    set outputs [lmap word {help -h --help} {habsize $word}]
    lassign [lindex $outputs 0] code output message
    list $code [names $output] $message [llength [lsort -unique $outputs]]
} -result {0 {first sweep mc pick sheet} {} 1}

test help-list-sheet {the sheet's line} -body {
    lsearch -inline [split [lindex [habsize help] 1] \n] {  sheet *}
} -result {  sheet  write the datasheet doc/datasheet/CELL.md and its plots from the last sign-off run}

test help-pick {help pick prints pick's usage with its options} -body {
    habsize help pick
} -result {0 {usage: habsize pick CELL -goal GOAL ?-max-area UM2? ?-from FOLDER? ?-out FOLDER?} {}}

test help-commands {help COMMAND prints that command's usage} -body {
    lmap command {first sweep mc} {
        lassign [habsize help $command] code output message
        list $code [string match "usage: habsize $command CELL*" $output] $message
    }
} -result {{0 1 {}} {0 1 {}} {0 1 {}}}

# passes once habsize/sheet.tcl and its line in habsize/pkgIndex.tcl land
test help-sheet {help sheet prints the sheet's usage} -body {
    lassign [habsize help sheet] code output message
    list $code [string match {usage: habsize sheet CELL*} $output] $message
} -result {0 1 {}}

test help-unknown {help of an unknown command: exit 1, one line naming the commands} -body {
    habsize help nokit
} -result {1 {} {habsize help: unknown command nokit; commands: first, sweep, mc, pick, sheet}}

test help-extra {help with two words} -body {
    habsize help pick mc
} -result {1 {} {usage: habsize help ?COMMAND?}}

test help-no-argument {no argument: the usage, exit 1} -body {
    habsize
} -result {1 {} {usage: habsize COMMAND CELL ?options?; commands: first, sweep, mc, pick, sheet}}

cleanupTests
