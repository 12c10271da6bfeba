# printed figures and curves of two runs side by side

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases compare]
source [file join $root habsize compare.tcl]

proc case {name} {
    file join $::cases $name
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] [string map [list $::cases/ {}] $message]]
}

# figures in an ngspice log
test compare-logged {a print and a meas line, in their own spacing} -body {
    list [::habsize::compare::logged [case run_log.txt] v0] [::habsize::compare::logged [case run_log.txt] vm]
} -result {1.8514137179e+02 6.347540e+02}

test compare-logged-failed {a figure that failed} -body {
    failure {::habsize::compare::logged [case run_log.txt] tread}
} -result {{HABSIZE COMPARE} {run_log.txt: tread = failed is not a number}}

test compare-logged-twice {a figure printed twice} -body {
    failure {::habsize::compare::logged [case run_log.txt] kick}
} -result {{HABSIZE COMPARE} {run_log.txt: kick printed 2 times}}

test compare-logged-absent {a figure not printed, and a name that only starts one} -body {
    list [failure {::habsize::compare::logged [case run_log.txt] crbl}] [failure {::habsize::compare::logged [case run_log.txt] v}]
} -result {{{HABSIZE COMPARE} {run_log.txt: crbl printed 0 times}} {{HABSIZE COMPARE} {run_log.txt: v printed 0 times}}}

test compare-logged-no-file {a missing log} -body {
    failure {::habsize::compare::logged [case none.log] v0}
} -result {{HABSIZE COMPARE} {none.log: no such file}}

# printed figures
test compare-printed {numbers, and a failed figure with its reason} -body {
    ::habsize::compare::printed [case good.out]
} -result {hsnm 490.32 hsnm_noise 490.50 wsnm 557.51 wsnm_noise {failed {no noise within 1.2 V brings the old state back}}}

test compare-printed-garbled {a figure that is not a number} -body {
    failure {::habsize::compare::printed [case garbled.out]}
} -result {{HABSIZE COMPARE} {garbled.out:2: not a figure: hsnm_noise = 49O.50}}

test compare-printed-no-reason {a failed figure without its reason} -body {
    failure {::habsize::compare::printed [case no_reason.out]}
} -result {{HABSIZE COMPARE} {no_reason.out: wsnm_noise failed without a reason}}

test compare-printed-stray {a line that is neither} -body {
    failure {::habsize::compare::printed [case stray.out]}
} -result {{HABSIZE COMPARE} {stray.out:2: not a figure or a reason: ** ngspice output}}

test compare-printed-stray-reason {a reason for a figure that did not fail} -body {
    failure {::habsize::compare::printed [case good.out]
        ::habsize::compare::printed [case stray_reason.out]}
} -result {{HABSIZE COMPARE} {stray_reason.out: a reason for Circuit, which did not fail}}

test compare-printed-twice {a figure printed twice} -body {
    failure {::habsize::compare::printed [case twice.out]}
} -result {{HABSIZE COMPARE} {twice.out:2: hsnm printed twice}}

test compare-printed-missing {a missing file} -body {
    failure {::habsize::compare::printed [case nosuch.out]}
} -result {{HABSIZE COMPARE} {nosuch.out: no such file}}

test compare-figure-absent {a figure that was not printed} -body {
    failure {::habsize::compare::figure [::habsize::compare::printed [case good.out]] rsnm good.out}
} -result {{HABSIZE COMPARE} {good.out: no rsnm}}

# agreement, just inside and just past 10 mV, in both orders
test compare-agree-inside {9.99 mV apart, both orders} -body {
    list [::habsize::compare::agree 450.00 459.99 10] [::habsize::compare::agree 459.99 450.00 10]
} -result {1 1}

test compare-agree-past {10.01 mV apart, both orders} -body {
    list [::habsize::compare::agree 450.00 460.01 10] [::habsize::compare::agree 460.01 450.00 10]
} -result {0 0}

test compare-agree-failed {a failed figure never agrees} -body {
    list [::habsize::compare::agree 450.00 {failed {a reason}} 10] \
        [::habsize::compare::agree {failed {a reason}} 450.00 10]
} -result {0 0}

test compare-agree-garbled {a figure that is not a number} -body {
    failure {::habsize::compare::agree 450.00 4x0 10}
} -result {{HABSIZE COMPARE} {not a figure: 4x0}}

# curves, the largest gap at the first point and at the last
test compare-curve-gap-first {largest gap at the first point} -body {
    lassign [::habsize::compare::curve_gap [case curve_a.txt] [case curve_first.txt]] gap where
    list [format %.4f $gap] $where
} -result {0.0100 0.0}

test compare-curve-gap-last {largest gap at the last point} -body {
    lassign [::habsize::compare::curve_gap [case curve_a.txt] [case curve_last.txt]] gap where
    list [format %.4f $gap] $where
} -result {0.0100 1.0}

test compare-curve-gap-order {the same gap in either order} -body {
    expr {[lindex [::habsize::compare::curve_gap [case curve_first.txt] [case curve_a.txt]] 0]
        == [lindex [::habsize::compare::curve_gap [case curve_a.txt] [case curve_first.txt]] 0]}
} -result 1

test compare-curve-grid {curves on different grids} -body {
    failure {::habsize::compare::curve_gap [case curve_a.txt] [case curve_grid.txt]}
} -result {{HABSIZE COMPARE} {curve_a.txt and curve_grid.txt are swept on different grids (0.5 and 0.6 V)}}

test compare-curve-short {curves of different lengths} -body {
    failure {::habsize::compare::curve_gap [case curve_a.txt] [case curve_short.txt]}
} -result {{HABSIZE COMPARE} {curve_a.txt has 3 points, curve_short.txt 2}}

test compare-curve-garbled {a line of three numbers} -body {
    failure {::habsize::compare::curve_gap [case curve_a.txt] [case curve_garbled.txt]}
} -result {{HABSIZE COMPARE} {curve_garbled.txt:2: not a line of two numbers: 0.5 0.6 0.1}}

cleanupTests
