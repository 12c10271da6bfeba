# runs/pick_table.tcl: the pick's estimate against a run at the picked sizes

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root runs pick_table.tcl]
set cases [file join $root tests cases pick]

# exit status and the fs row, or the message
proc table {check args} {
    global script cases
    set status [catch {exec [info nameofexecutable] $script ppn10t [file join $cases pelgrom sweep-1.csv] \
        [file join $cases pelgrom mc-1.csv] 1 [file join $cases check check-$check.csv] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    set lines [split $output \n]
    set row [lsearch -inline $lines {| snm.rsnm | fs |*}]
    if {$row eq {}} {
        set row [string map [list $cases/ {}] [lindex $lines 0]]
    }
    list $status $row
}

# estimate at PD twice as wide: sigma 10 * 0.9128709 = 9.1287, 400 - 27.386 = 372.61
test pick-table-hand {the estimate and the run, sigma 9} -body {
    table 9 snm.rsnm
} -result {0 {| snm.rsnm | fs | 0.9129 | 400.00 | 9.13 | 372.61 | 300.00 | 9.00 | 273.00 | 1.014 | +99.61 |}}

test pick-table-high {the estimate 1.499 and 1.501 times the run's sigma} -body {
    list [table 6.09 snm.rsnm] [table 6.08 snm.rsnm]
} -result {{0 {| snm.rsnm | fs | 0.9129 | 400.00 | 9.13 | 372.61 | 300.00 | 6.09 | 281.73 | 1.499 | +90.88 |}} {1 {| snm.rsnm | fs | 0.9129 | 400.00 | 9.13 | 372.61 | 300.00 | 6.08 | 281.76 | 1.501 (off) | +90.85 |}}}

test pick-table-low {the estimate 0.667 and 0.666 times the run's sigma} -body {
    list [table 13.69 snm.rsnm] [table 13.70 snm.rsnm]
} -result {{0 {| snm.rsnm | fs | 0.9129 | 400.00 | 9.13 | 372.61 | 300.00 | 13.69 | 258.93 | 0.667 | +113.68 |}} {1 {| snm.rsnm | fs | 0.9129 | 400.00 | 9.13 | 372.61 | 300.00 | 13.70 | 258.90 | 0.666 (off) | +113.71 |}}}

test pick-table-double {a run with twice the sigma} -body {
    lindex [table 18.3 snm.rsnm] 0
} -result 1

test pick-table-other-sizes {a run at other sizes} -body {
    table other-sizes snm.rsnm
} -result {1 {pick_table.tcl: check/check-other-sizes.csv is not at the sizes of point 1: wpd 0.63 against 0.84}}

test pick-table-no-corner {a run without fs} -body {
    lindex [table no-fs snm.rsnm] 0
} -result 1

test pick-table-missing {a run that does not exist, and no figure named} -body {
    list [table none snm.rsnm] [lindex [table 9] 0]
} -result {{1 {pick_table.tcl: check/check-none.csv: cannot read}} 1}

test pick-table-no-figure {a figure that the run lacks} -body {
    table 9 snm.hsnm_0v6
} -result {1 {pick_table.tcl: check/check-9.csv lacks snm.hsnm_0v6 at tt}}

cleanupTests
