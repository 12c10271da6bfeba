# read and droop tables of a run folder

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root runs column_table.tcl]
set folder [file join [temporaryDirectory] column spec]

proc write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc log {bench run lines} {
    write [file join $::folder $bench $run run.log] "Doing analysis\n[join $lines \n]\n"
}

# Every read is 0.05 ns and 0.5 ns at 0.9 V but: the greatest and least
# at 1.2 V in samples 1 and 40 at tt and the other way round at ss; at tt
# 0.9 V, 1.0 ns (at the limit), 1.0001 ns (past it) and a failed read.
proc run_folder {} {
    file delete -force $::folder
    foreach corner {tt ss ff sf fs} {
        log read $corner {"tread = 0.04" "tread_0v9 = 0.4"}
        for {set k 1} {$k <= 40} {incr k} {
            set fast 0.05
            set slow 0.5
            if {$corner in {tt ss} && $k in {1 40}} {
                set fast [expr {($k == 1) == ($corner eq "tt") ? 0.09 : 0.01}]
            }
            if {$corner eq "tt" && $k in {2 3 4}} {
                set slow [lindex {1.0 1.0001 failed} [expr {$k - 2}]]
            }
            log read ${corner}_sample_$k [list "tread = $fast" "tread_0v9 = $slow"]
        }
    }
    for {set k 1} {$k <= 40} {incr k} {
        set droop [expr {$k == 7 ? 50.01 : ($k == 8 ? 50.0 : 25.0)}]
        log droop ff_temp_85_sample_$k [list "crbl = 15.2" "droop = $droop" "droop_0v9 = failed"]
    }
}

proc table {} {
    set channel [open |[list [info nameofexecutable] $::script $::folder 2>@1] r]
    set output [string trimright [read $channel]]
    set status [catch {close $channel}]
    return [list $status [string map [list $::folder/ {}] $output]]
}

test column-table-read {least and greatest in either order, the limit and past it, a failed read} -body {
    run_folder
    lassign [table] status output
    list $status {*}[lrange [split $output \n] 2 3]
} -result {0 {| tt | 0.0400 | 0.0100 to 0.0900 | 0 | 0.4000 | 0.5000 to 1.0001 | 2 (1 with no fall in 5 ns) |} {| ss | 0.0400 | 0.0100 to 0.0900 | 0 | 0.4000 | 0.5000 to 0.5000 | 0 |}}

test column-table-droop {just past 50 mV counts, 50 mV does not, all failed at 0.9 V} -body {
    run_folder
    lassign [table] status output
    list $status [lindex [split $output \n] end]
} -result {0 {| ff, 85 °C | 25.00 to 50.01 | 1 | failed to failed | 40 (40 with no figure) | 15.200 to 15.200 |}}

test column-table-missing-run {a sample's folder missing} -body {
    run_folder
    file delete -force [file join $::folder read fs_sample_17]
    table
} -result {1 {column_table.tcl: read/fs_sample_17: no run}}

test column-table-garbled {a figure that is not a number} -body {
    run_folder
    log read sf {"tread = 0.04x" "tread_0v9 = 0.4"}
    table
} -result {1 {column_table.tcl: read/sf/run.log: tread = 0.04x}}

test column-table-twice {a figure printed twice} -body {
    run_folder
    log read ff_sample_3 {"tread = 0.05" "tread_0v9 = 0.5" "tread = 0.05"}
    table
} -result {1 {column_table.tcl: read/ff_sample_3/run.log: tread printed twice}}

test column-table-no-figure {a figure that the log does not print} -body {
    run_folder
    log droop ff_temp_85_sample_40 {"crbl = 15.2" "droop = 25.0"}
    table
} -result {1 {column_table.tcl: droop/ff_temp_85_sample_40/run.log: no droop_0v9}}

test column-table-no-folder {no run folder at all} -body {
    file delete -force $::folder
    table
} -result {1 {column_table.tcl: read/tt: no run}}

file delete -force [file join [temporaryDirectory] column]
cleanupTests
