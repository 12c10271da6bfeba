# snm tables of a run folder

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root runs snm_table.tcl]
set folder [file join [temporaryDirectory] spec]

proc write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc post {run wsnm {rail 0}} {
    set lines [list "hsnm = 480.00" "rsnm = 480.00" "wsnm = $wsnm"]
    if {$wsnm ne "failed"} {
        lappend lines "wsnm_at_rail = $rail"
    }
    lappend lines "hsnm_0v9 = 350.00" "rsnm_0v9 = 350.00" "wsnm_0v9 = failed" \
        "wsnm_0v9: a reason" "hsnm_0v6 = 170.00"
    write [file join $::folder snm $run post.log] [join $lines \n]\n
}

# run folder, the lower 3-sigma line first at tt and last elsewhere
proc run_folder {} {
    file delete -force $::folder
    set lines [list {row,where,value,unit,netlist}]
    foreach corner {tt ss ff sf fs} {
        post $corner 550.00 [expr {$corner eq "ff"}]
        post ${corner}_sample_1 [lindex {540.00 failed} [expr {$corner eq "fs"}]] [expr {$corner eq "ff"}]
        post ${corner}_sample_2 530.00
        set rows {hsnm hsnm_0v9 retention_0v6}
        set lows {470 330 140}
        if {$corner ne "fs"} {
            lappend rows wsnm
            lappend lows 520
        }
        foreach row $rows low $lows {
            set pair [list "$row,\"$corner, 3sigma of 2 samples\",$low.5,mV,layout" \
                "$row,\"$corner, 3sigma of 2 samples\",[expr {$low + 30}].5,mV,layout"]
            lappend lines {*}[expr {$corner eq "tt" ? $pair : [lreverse $pair]}]
        }
    }
    write [file join $::folder values.csv] [join $lines \n]\n
}

proc table {} {
    set channel [open |[list [info nameofexecutable] $::script $::folder 2>@1] r]
    set output [string trimright [read $channel]]
    set status [catch {close $channel}]
    return [list $status [string map [list $::folder/ {}] $output]]
}

test snm-table-rows {both tables from a run folder} -body {
    run_folder
    lassign [table] status output
    set lines [split $output \n]
    list $status [lindex $lines 2] [lindex $lines 4] [lindex $lines 10] [lindex $lines 14]
} -result {0 {| tt | 480.00 | 480.00 | 550.00 | 350.00 | 350.00 | none | 170.00 |} {| ff | 480.00 | 480.00 | ≤ 550.00 | 350.00 | 350.00 | none | 170.00 |} {| tt | 470.5 | 520.5 | 330.5 | none | 140.5 | 2 of 2 | 0 / 0 | 530.00 to 540.00 |} {| fs | 470.5 | none | 330.5 | none | 140.5 | 1 of 2 | 0 / 0 | 530.00 to 530.00 |}}

test snm-table-low-line-last {the lower 3-sigma line last} -body {
    run_folder
    lindex [split [lindex [table] 1] \n] 11
} -result {| ss | 470.5 | 520.5 | 330.5 | none | 140.5 | 2 of 2 | 0 / 0 | 530.00 to 540.00 |}

test snm-table-rail-count {samples on the rail line counted} -body {
    run_folder
    lindex [split [lindex [table] 1] \n] 12
} -result {| ff | 470.5 | 520.5 | 330.5 | none | 140.5 | 2 of 2 | 1 / 0 | 530.00 to 540.00 |}

test snm-table-missing-mark {a write figure without its rail mark fails} -body {
    run_folder
    write [file join $folder snm tt_sample_2 post.log] [join {"hsnm = 480.00" "rsnm = 480.00" \
        "wsnm = 530.00" "hsnm_0v9 = 350.00" "rsnm_0v9 = 350.00" "wsnm_0v9 = failed" "hsnm_0v6 = 170.00"} \n]
    table
} -result {1 {snm_table.tcl: snm/tt_sample_2/post.log: no wsnm_at_rail of 0 or 1}}

test snm-table-missing-write-row {a write row missing with every sample measured fails} -body {
    run_folder
    set channel [open [file join $folder values.csv] r]
    set text [read $channel]
    close $channel
    regsub -all -line {^wsnm,"sf,.*$\n} $text {} text
    write [file join $folder values.csv] $text
    table
} -result {1 {snm_table.tcl: values.csv: no wsnm at sf}}

test snm-table-missing-post {a run without post.log fails} -body {
    run_folder
    file delete [file join $folder snm sf_sample_2 post.log]
    table
} -result {1 {snm_table.tcl: snm/sf_sample_2/post.log: cannot read}}

test snm-table-garbled-figure {a garbled figure fails} -body {
    run_folder
    post ff_sample_1 5x0.00
    table
} -result {1 {snm_table.tcl: snm/ff_sample_1/post.log: wsnm = 5x0.00}}

test snm-table-missing-figure {a figure left out fails} -body {
    run_folder
    write [file join $folder snm ss post.log] "hsnm = 480.00\n"
    table
} -result {1 {snm_table.tcl: snm/ss/post.log: no rsnm}}

test snm-table-missing-row {a corner without its 3-sigma line fails} -body {
    run_folder
    set channel [open [file join $folder values.csv] r]
    set text [read $channel]
    close $channel
    regsub -all -line {^hsnm_0v9,"sf,.*$\n} $text {} text
    write [file join $folder values.csv] $text
    table
} -result {1 {snm_table.tcl: values.csv: no hsnm_0v9 at sf}}

file delete -force $folder
cleanupTests
