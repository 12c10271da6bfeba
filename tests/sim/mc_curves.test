# habsize mc after R25

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root habsize]
package require habsize::run
package require habsize::table
set fixtures [file join $root tests fixtures node_x tt_110012]

# exit status and output of habsize
proc habsize {args} {
    global root
    habsize_in $root {*}$args
}

# the same, run from another copy of the project
proc habsize_in {project args} {
    set channel [open |[list [info nameofexecutable] [file join $project bin habsize] {*}$args 2>@1] r]
    set output [string trimright [read $channel]]
    set status [catch {close $channel} message options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

# largest difference of read voltage between two curve files of one sweep
proc apart {filea fileb} {
    set a [split [string trim [::habsize::run::slurp $filea]] \n]
    set b [split [string trim [::habsize::run::slurp $fileb]] \n]
    if {[llength $a] != [llength $b]} {
        return "[llength $a] against [llength $b] points"
    }
    set most 0.0
    foreach pa $a pb $b {
        if {[lindex $pa 0] != [lindex $pb 0]} {
            return "forced [lindex $pa 0] against [lindex $pb 0]"
        }
        set most [expr {max($most, abs([lindex $pa 1] - [lindex $pb 1]))}]
    }
    return $most
}

# the parts of the project that habsize mc builds from, at the sizes of the
# fixture's run
proc fixture_project {} {
    global root
    set copy [file join $root build mc_curves_project]
    file delete -force $copy
    file mkdir $copy
    foreach part {bin habsize signoff sizes xschem layout Makefile} {
        file copy [file join $root $part] [file join $copy $part]
    }
    file copy -force [file join $root tests fixtures node_x tt_110012.param] [file join $copy sizes ppn10t.param]
    return $copy
}

# the figures and curves of the unit tests' fixture, within 10 uV a point
test mc-curves-node-x-110012 {node_x at tt on seed 110012 through its post script} -body {
    set project [fixture_project]
    lassign [habsize_in $project mc ppn10t -runs 40 -seed 11 -sample 11 -corners tt -benches node_x -j 1] status output
    set shown {}
    foreach {line name value} [regexp -all -inline -line {^tt sample 11 node_x\.(hsnm_\S+) = (\S+)$} $output] {
        lappend shown $name [expr {abs($value - [dict get {hsnm_vss 481.16 hsnm_input 495.87 hsnm_output 339.47} $name]) <= 0.05}]
    }
    set folder [file join $project build runs mc tt_seed_110012 node_x]
    set curves {}
    foreach reading {vss input output} {
        foreach forced {q qb} {
            set name node_x_${reading}_$forced.txt
            set most [apart [file join $folder $name] [file join $fixtures $name]]
            lappend curves [expr {[string is double -strict $most] && $most <= 1e-5}]
        }
    }
    list $status $shown $curves
} -result {0 {hsnm_vss 1 hsnm_input 1 hsnm_output 1} {1 1 1 1 1 1}}

# two extracted samples at five corners: the snm bench alone, every figure a number
test mc-curves-extracted-default {habsize mc ppn10t -runs 2 -seed 0 -extracted} -body {
    set out [file join [temporaryDirectory] mc_curves]
    file delete -force $out
    lassign [habsize mc ppn10t -runs 2 -seed 0 -extracted -j 2 -out $out] status output
    lassign [::habsize::table::read [file join $out mc-1.csv]] header rows
    set figures [lrange $header [lsearch $header lrd]+1 end]
    set benches [lsort -unique [lmap column $figures {lindex [split $column .] 0}]]
    set numbers 1
    foreach row $rows {
        foreach value [lrange $row [lsearch $header lrd]+1 end] {
            if {![string is double -strict $value]} {
                set numbers 0
            }
        }
    }
    list $status [string map [list $out/ {}] [lindex [split $output \n] end]] $benches [llength $rows] \
        [lsort -unique [lmap row $rows {lindex $row 2}]] $numbers
} -result {0 {habsize mc: wrote mc-1.csv and mc-1.md} snm 10 {ff fs sf ss tt} 1}

file delete -force [file join [temporaryDirectory] mc_curves] [file join $root build mc_curves_project]
cleanupTests
