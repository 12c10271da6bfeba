# the pick's estimate of a point against a Monte Carlo run at its sizes
#
# usage: tclsh runs/pick_table.tcl CELL SWEEP_CSV MC_CSV POINT CHECK_MC_CSV FIGURE...
# prints a markdown table; exits 1 where a sigma is off by 1.5 or more either way

package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root habsize]
package require habsize::pick

set most 1.5 ;# sigma ratio either way

proc fail {message} {
    puts stderr "pick_table.tcl: $message"
    exit 1
}

if {$argc < 6} {
    fail "usage: tclsh runs/pick_table.tcl CELL SWEEP_CSV MC_CSV POINT CHECK_MC_CSV FIGURE..."
}
set figures [lassign $argv cell sweepfile mcfile point checkfile]
if {[catch {
    # ranks nothing, so a sweep without drc verdicts serves
    set sweep [::habsize::pick::sweep $sweepfile $cell 0]
    set mc [::habsize::pick::mc $mcfile $cell]
    set check [::habsize::pick::mc $checkfile $cell]
} message]} {
    fail $message
}
if {![dict exists $sweep points $point]} {
    fail "$sweepfile has no point $point"
}
dict for {name value} [dict get $sweep points $point sizes] {
    if {abs($value - [dict get $check sizes $name]) > 1e-9} {
        fail "$checkfile is not at the sizes of point $point: $name [dict get $check sizes $name] against $value"
    }
}

set lines [list "| figure | corner | factor | estimate mean | estimate sigma | estimate mean-3σ | run mean | run sigma | run mean-3σ | sigma ratio | mean-3σ error |" \
    "|---|---|---|---|---|---|---|---|---|---|---|"]
set bad 0
foreach figure $figures {
    foreach corner [dict get $sweep corners] {
        if {![dict exists $check stats $corner,$figure]} {
            fail "$checkfile lacks $figure at $corner"
        }
        if {[catch {::habsize::pick::estimate $cell $sweep $mc $point $corner $figure} estimate]} {
            fail $estimate
        }
        set run [dict get $check stats $corner,$figure]
        if {[dict get $run sigma] <= 0 || [dict get $estimate sigma] <= 0} {
            fail "$figure at $corner: a sigma of zero has no ratio"
        }
        set ratio [expr {[dict get $estimate sigma] / [dict get $run sigma]}]
        set mark {}
        if {$ratio >= $most || $ratio <= 1.0 / $most} {
            set mark " (off)"
            set bad 1
        }
        set factor [expr {[dict exists $estimate factor] ? [format %.4f [dict get $estimate factor]] : "own samples"}]
        lappend lines [format "| %s | %s | %s | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.3f%s | %+.2f |" \
            $figure $corner $factor [dict get $estimate mean] [dict get $estimate sigma] [dict get $estimate low] \
            [dict get $run mean] [dict get $run sigma] [dict get $run low] $ratio $mark \
            [expr {[dict get $estimate low] - [dict get $run low]}]]
    }
}
puts [join $lines \n]
exit $bad
