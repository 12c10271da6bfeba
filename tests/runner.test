# test runner and its listed misses

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set runner [file join $here all.tcl]
set cases [file join $here cases runner]

# exit status, runner notes and last line of a run on one case folder
proc run {folder} {
    global runner cases
    set channel [open |[list [info nameofexecutable] $runner -testdir [file join $cases $folder] 2>@1] r]
    set lines [split [string trimright [read $channel] \n] \n]
    set status [catch {close $channel} message options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set notes [lsearch -all -inline -regexp $lines {^(listed miss|failed:|case\.test |no tests|.*misses\.txt)}]
    return [list $status [string map [list $cases/ {}] $notes] [lindex $lines end]]
}

test runner-listed {listed miss does not fail the run} -body {
    run listed
} -result {0 {{listed miss: runner-fail  planted failure} {listed misses: 1}} {1 passed, 0 failed}}

test runner-unlisted {unlisted failure fails the run} -body {
    run unlisted
} -result {1 {{failed: runner-fail} {listed misses: 0}} {1 passed, 1 failed}}

test runner-now-passes {listed miss that passes fails the run} -body {
    run now_passes
} -result {1 {{listed miss now passes: runner-pass} {listed misses: 0}} {0 passed, 1 failed}}

test runner-stale {listed name of no test fails the run} -body {
    run stale
} -result {1 {{listed miss matches no test: runner-gone} {listed misses: 0}} {1 passed, 1 failed}}

test runner-load-error {file that throws while loading fails the run} -body {
    run load_error
} -result {1 {{case.test failed to load: planted load error} {listed misses: 0}} {1 passed, 1 failed}}

test runner-empty {no tests fails the run} -body {
    run empty
} -result {1 {{listed misses: 0} {no tests ran}} {0 passed, 0 failed}}

test runner-no-misses {missing misses.txt fails the run} -body {
    run no_misses
} -result {1 {{no_misses/misses.txt: cannot read} {listed misses: 0}} {1 passed, 1 failed}}

test runner-garbled-misses {listed name without a reason fails the run} -body {
    run garbled_misses
} -result {1 {{garbled_misses/misses.txt:2: test name without a reason} {listed misses: 0}} {1 passed, 1 failed}}

cleanupTests
