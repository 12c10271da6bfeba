# rotated-square SNM routine

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases snm]
set routine [file join $root habsize snm.tcl]
source $routine

# figures of one case in mV, rounded to 0.1 mV
proc margin {mode name {qbname {}}} {
    global cases
    if {$qbname eq {}} {
        set qbname $name
    }
    set result [::habsize::snm::margin $mode \
        [file join $cases ${name}_q.txt] [file join $cases ${qbname}_qb.txt]]
    set rounded {}
    dict for {key value} $result {
        lappend rounded $key [format %.1f [expr {1e3 * $value}]]
    }
    return $rounded
}

# errorcode and message, with the case folder left out
proc failure {script} {
    global cases
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] [string map [list $cases/ {} [temporaryDirectory]/ {}] $message]]
}

# within 1 mV of the hand figure
proc near {value hand} {
    expr {abs($value - $hand) <= 1.0}
}

# curve file of the given lines
proc curve {name lines} {
    makeFile [join $lines \n] $name
}

# one run folder: hold and read from one case, write from another
proc run_folder {folder hold write} {
    global cases
    file delete -force $folder
    file mkdir $folder
    foreach supply {1v2 0v9 0v6} {
        foreach forced {q qb} {
            file copy [file join $cases ${hold}_$forced.txt] [file join $folder snm_hold_${supply}_$forced.txt]
            file copy [file join $cases ${hold}_$forced.txt] [file join $folder snm_read_${supply}_$forced.txt]
            file copy [file join $cases ${write}_$forced.txt] [file join $folder snm_write_${supply}_$forced.txt]
        }
    }
    foreach forced {q qb} {
        file delete [file join $folder snm_read_0v6_$forced.txt] [file join $folder snm_write_0v6_$forced.txt]
    }
    return $folder
}

# exit status and output of script mode
proc script {args} {
    global routine cases
    set channel [open |[list [info nameofexecutable] $routine {*}$args 2>@1] r]
    set output [string trimright [read $channel]]
    set status [catch {close $channel} message options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status [string map [list $cases/ {} [temporaryDirectory]/ {}] $output]]
}

# hold butterflies against the hand figures of doc/ppn10t.md
test snm-lobes-equal {equal lobes, 450 mV each} -body {
    margin hold equal
} -result {left 450.0 right 450.0 snm 450.0}

test snm-lobes-right-smaller {right lobe smaller, A trip 50 mV higher} -body {
    margin hold right_smaller
} -result {left 460.0 right 410.0 snm 410.0}

test snm-lobes-left-smaller {left lobe smaller, B trip 50 mV higher} -body {
    margin hold left_smaller
} -result {left 410.0 right 460.0 snm 410.0}

test snm-lobes-hand-1mv {routine within 1 mV of the hand figures} -body {
    set found {}
    foreach {name hand} {equal 450 right_smaller 410 left_smaller 410} {
        set snm [expr {1e3 * [dict get [::habsize::snm::margin hold \
            [file join $cases ${name}_q.txt] [file join $cases ${name}_qb.txt]] snm]}]
        lappend found [near $snm $hand]
    }
    set found
} -result {1 1 1}

test snm-lobes-1mv-steps {1 mV sweep steps give the 10 mV figures} -body {
    set curve {}
    for {set step 0} {$step <= 1200} {incr step} {
        set in [expr {$step / 1000.0}]
        lappend curve [list $in [expr {min(1.2, max(0.0, 0.6 - 4 * ($in - 0.65)))}]]
    }
    set other {}
    for {set step 0} {$step <= 1200} {incr step} {
        set in [expr {$step / 1000.0}]
        lappend other [list $in [expr {min(1.2, max(0.0, 0.6 - 4 * ($in - 0.6)))}]]
    }
    set result [::habsize::snm::butterfly [::habsize::snm::separation \
        [::habsize::snm::rotate $curve q] [::habsize::snm::rotate $other qb]]]
    list [near [expr {1e3 * [dict get $result left]}] 460] [near [expr {1e3 * [dict get $result right]}] 410]
} -result {1 1}

test snm-lobes-tanh-mirrored {mirrored tanh curves give equal lobes} -body {
    set curve {}
    for {set step 0} {$step <= 1200} {incr step} {
        set in [expr {$step / 1000.0}]
        lappend curve [list $in [expr {0.6 * (1 - tanh(8 * ($in - 0.6)))}]]
    }
    set result [::habsize::snm::butterfly [::habsize::snm::separation \
        [::habsize::snm::rotate $curve q] [::habsize::snm::rotate $curve qb]]]
    set left [expr {1e3 * [dict get $result left]}]
    set right [expr {1e3 * [dict get $result right]}]
    list [expr {abs($left - $right) < 0.01}] [expr {$left > 300 && $left < 450}]
} -result {1 1}

test snm-hold-one-state {write curves read as a hold butterfly fail} -body {
    failure {margin hold write_gap}
} -result {{HABSIZE SNM UNMEASURABLE} {the curves have no metastable crossing, so the cell holds one state only}}

# write butterflies
test snm-write-gap {write butterfly with a gap, WSNM 300 mV} -body {
    margin write write_gap
} -result {lobe 450.0 wsnm 300.0}

test snm-write-no-gap {no 45-degree line across a gap fails} -body {
    failure {margin write write_no_gap}
} -result {{HABSIZE SNM UNMEASURABLE} {the separation widens up to the end of the curves, so there is no gap for a 45-degree line to cross}}

test snm-write-narrowing {gap narrowing to the end of the curves fails} -body {
    failure {margin write write_narrowing}
} -result {{HABSIZE SNM UNMEASURABLE} {the gap narrows up to the end of the curves, so no 45-degree line across its narrowest part meets both curves}}

test snm-write-old-state-holds {hold butterfly read as a write fails} -body {
    failure {margin write equal}
} -result {{HABSIZE SNM UNMEASURABLE} {the write butterfly keeps two lobes, so the old state holds}}

test snm-write-mirrored {write of '1' into Q, the gap case mirrored} -body {
    set q [::habsize::snm::read_curve [file join $cases write_gap_qb.txt]]
    set qb [::habsize::snm::read_curve [file join $cases write_gap_q.txt]]
    set result [::habsize::snm::write_margin [::habsize::snm::separation \
        [::habsize::snm::rotate $q q] [::habsize::snm::rotate $qb qb]]]
    list [format %.1f [expr {1e3 * [dict get $result lobe]}]] [format %.1f [expr {1e3 * [dict get $result wsnm]}]]
} -result {450.0 300.0}

# separations given directly, u in steps of 10 mV
proc pairs {separations} {
    set result {}
    set u 0.0
    foreach d $separations {
        lappend result [list $u $d]
        set u [expr {$u + 0.01}]
    }
    return $result
}

proc square {result key} {
    format %.1f [expr {1e3 * sqrt(2.0) * [dict get $result $key]}]
}

test snm-lobes-tails-left-out {tails beyond the stable points are no lobe} -body {
    set result [::habsize::snm::butterfly [pairs {-0.9 0.2 0.5 0.2 -0.3 -0.4 -0.1 0.95}]]
    list [square $result left] [square $result right] [square $result snm]
} -result {500.0 400.0 400.0}

test snm-lobes-two-metastable {two metastable crossings fail} -body {
    failure {::habsize::snm::butterfly [pairs {0.1 0.5 -0.2 0.3 -0.4 -0.1}]}
} -result {{HABSIZE SNM UNMEASURABLE} {the curves cross at 2 metastable points}}

test snm-write-first-neck-narrower {two necks, the first narrower} -body {
    square [::habsize::snm::write_margin [pairs {0 0.5 1.0 0.4 0.8 0.6 0.9}]] wsnm
} -result 400.0

test snm-write-second-neck-narrower {two necks, the second narrower} -body {
    square [::habsize::snm::write_margin [pairs {0 0.5 1.0 0.6 0.8 0.4 0.9}]] wsnm
} -result 400.0

test snm-write-narrower-at-end {gap narrower at the end than at its neck fails} -body {
    failure {::habsize::snm::write_margin [pairs {0 1.0 0.4 0.8 0.3}]}
} -result {{HABSIZE SNM UNMEASURABLE} {the gap narrows up to the end of the curves, so no 45-degree line across its narrowest part meets both curves}}

test snm-write-wider-at-end {gap wider at the end than at its neck passes} -body {
    square [::habsize::snm::write_margin [pairs {0 1.0 0.4 0.8 0.5}]] wsnm
} -result 400.0

test snm-write-tail-left-out {a tail beyond the new state is no lobe} -body {
    set result [::habsize::snm::write_margin [pairs {-0.2 0.3 0.9 0.5 0.7}]]
    list [square $result lobe] [square $result wsnm]
} -result {900.0 500.0}

# broken curve files
test snm-file-missing {missing file} -body {
    failure {margin hold nosuch equal}
} -result {{HABSIZE SNM CURVE} {nosuch_q.txt: no such curve file}}

test snm-file-empty {empty file} -body {
    curve empty_q.txt {}
    failure {::habsize::snm::read_curve [file join [temporaryDirectory] empty_q.txt]}
} -result {{HABSIZE SNM CURVE} {empty_q.txt: fewer than two points}}

test snm-file-garbled {garbled line} -body {
    curve garbled_q.txt {{0.000 1.200} {0.001 1.19x} {0.002 1.198}}
    failure {::habsize::snm::read_curve [file join [temporaryDirectory] garbled_q.txt]}
} -result {{HABSIZE SNM CURVE} {garbled_q.txt:2: not a line of two numbers: 0.001 1.19x}}

test snm-file-three-columns {line of three numbers} -body {
    curve columns_q.txt {{0.000 1.200 0} {0.001 1.199 0}}
    failure {::habsize::snm::read_curve [file join [temporaryDirectory] columns_q.txt]}
} -result {{HABSIZE SNM CURVE} {columns_q.txt:1: not a line of two numbers: 0.000 1.200 0}}

test snm-file-nan {a nan is no voltage} -body {
    curve nan_q.txt {{0.000 1.200} {0.001 nan}}
    failure {::habsize::snm::read_curve [file join [temporaryDirectory] nan_q.txt]}
} -result {{HABSIZE SNM CURVE} {nan_q.txt:2: not a voltage: 0.001 nan}}

test snm-file-rising {read voltage rising by 0.2 mV} -body {
    curve rising_q.txt {{0.000 1.2000} {0.001 1.1990} {0.002 1.1992} {0.003 1.1980}}
    failure {::habsize::snm::read_curve [file join [temporaryDirectory] rising_q.txt]}
} -result {{HABSIZE SNM CURVE} {rising_q.txt:3: read voltage rises from 1.199 to 1.1992, the curve is not monotonic}}

test snm-file-rising-within {read voltage rising by 0.05 mV passes} -body {
    curve flat_q.txt {{0.000 1.20000} {0.001 1.19900} {0.002 1.19905} {0.003 1.19800}}
    llength [::habsize::snm::read_curve [file join [temporaryDirectory] flat_q.txt]]
} -result 4

test snm-file-forced-repeats {forced voltage that does not rise} -body {
    curve repeat_q.txt {{0.000 1.200} {0.001 1.199} {0.001 1.198}}
    failure {::habsize::snm::read_curve [file join [temporaryDirectory] repeat_q.txt]}
} -result {{HABSIZE SNM CURVE} {repeat_q.txt:3: forced voltage 0.001 does not rise}}

test snm-mode-unknown {unknown mode} -body {
    failure {margin retention equal}
} -result {{HABSIZE SNM CURVE} {unknown mode retention, expected hold, read or write}}

# bench figures from a run folder
test snm-bench-figures {seven figures in mV} -body {
    ::habsize::snm::bench [run_folder [file join [temporaryDirectory] run] right_smaller write_gap]
} -result {{hsnm = 410.00} {rsnm = 410.00} {wsnm = 300.00} {hsnm_0v9 = 410.00} {rsnm_0v9 = 410.00} {wsnm_0v9 = 300.00} {hsnm_0v6 = 410.00}}

test snm-bench-no-gap {write without a gap prints failed, never a number} -body {
    set lines [::habsize::snm::bench [run_folder [file join [temporaryDirectory] run] equal write_no_gap]]
    lsearch -all -inline -regexp $lines {^wsnm[ :]}
} -result {{wsnm = failed} {wsnm: the separation widens up to the end of the curves, so there is no gap for a 45-degree line to cross}}

test snm-bench-missing-file {a missing curve fails the whole run} -body {
    set folder [run_folder [file join [temporaryDirectory] run] equal write_gap]
    file delete [file join $folder snm_write_0v9_qb.txt]
    failure {::habsize::snm::bench $folder}
} -result {{HABSIZE SNM CURVE} {run/snm_write_0v9_qb.txt: no such curve file}}

test snm-script-bench {script mode reads SIGNOFF_DIR} -body {
    set folder [run_folder [file join [temporaryDirectory] run] equal write_gap]
    set ::env(SIGNOFF_DIR) $folder
    set result [script bench]
    unset ::env(SIGNOFF_DIR)
    lindex [split [lindex $result 1] \n] 2
} -result {wsnm = 300.00}

test snm-script-missing {script mode exits 1 on a missing file} -body {
    script hold [file join $cases nosuch_q.txt] [file join $cases equal_qb.txt]
} -result {1 {snm.tcl: nosuch_q.txt: no such curve file}}

test snm-script-usage {script mode without arguments} -body {
    lindex [script] 0
} -result 1

file delete -force [file join [temporaryDirectory] run]
cleanupTests
