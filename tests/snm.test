# rotated-square SNM routine

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases snm]
set routine [file join $root habsize snm.tcl]
source $routine

# figures of one case in mV, rounded to 0.1 mV
proc margin {mode name {qbname {}} {vdd 1.2}} {
    global cases
    if {$qbname eq {}} {
        set qbname $name
    }
    set result [::habsize::snm::margin $mode \
        [file join $cases ${name}_q.txt] [file join $cases ${qbname}_qb.txt] $vdd]
    set rounded {}
    dict for {key value} $result {
        if {$key eq "at_rail"} {
            lappend rounded $key $value
        } else {
            lappend rounded $key [format %.1f [expr {1e3 * $value}]]
        }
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

# a case's curve scaled from 1.2 V to another supply
proc scaled {from to factor} {
    set lines {}
    foreach point [::habsize::snm::read_curve $from 1.2] {
        lassign $point x y
        lappend lines [format "%.6f %.6f" [expr {$x * $factor}] [expr {$y * $factor}]]
    }
    set channel [open $to w]
    puts $channel [join $lines \n]
    close $channel
}

# one run folder: hold and read from one case, write from another, each
# scaled to its supply
proc run_folder {folder hold write} {
    global cases
    file delete -force $folder
    file mkdir $folder
    foreach {supply factor} {1v2 1.0 0v9 0.75 0v6 0.5} {
        foreach forced {q qb} {
            foreach {mode name} [list hold $hold read $hold write $write] {
                if {$supply eq "0v6" && $mode ne "hold"} {
                    continue
                }
                scaled [file join $cases ${name}_$forced.txt] \
                    [file join $folder snm_${mode}_${supply}_$forced.txt] $factor
            }
        }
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
            [file join $cases ${name}_q.txt] [file join $cases ${name}_qb.txt] 1.2] snm]}]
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

# write butterflies against the hand figures of doc/ppn10t.md
test snm-write-gap {write butterfly with a gap, WSNM 300 mV} -body {
    margin write write_gap
} -result {lobe 450.0 wsnm 300.0 at_rail 0}

test snm-write-no-gap {separation widening to the rail gives the rail square} -body {
    margin write write_no_gap
} -result {lobe 536.0 wsnm 536.0 at_rail 1}

test snm-write-narrowing {gap narrowing to the rail gives the rail square} -body {
    margin write write_narrowing
} -result {lobe 534.4 wsnm 523.8 at_rail 1}

test snm-write-crosses-again {write whose curves cross again fails} -body {
    failure {margin write write_weak}
} -result {{HABSIZE SNM UNMEASURABLE} {the curves cross again, so the old state survives the write}}

test snm-write-old-state-holds {hold butterfly read as a write fails} -body {
    failure {margin write equal}
} -result {{HABSIZE SNM UNMEASURABLE} {the curves cross again, so the old state survives the write}}

# the gap case with the curves swapped, a write of '1' into Q
proc mirrored {written} {
    global cases
    set q [::habsize::snm::read_curve [file join $cases write_gap_qb.txt] 1.2]
    set qb [::habsize::snm::read_curve [file join $cases write_gap_q.txt] 1.2]
    ::habsize::snm::write_margin [::habsize::snm::separation \
        [::habsize::snm::rotate $q q] [::habsize::snm::rotate $qb qb]] $written
}

test snm-write-mirrored {write of '1' into Q, the gap case mirrored} -body {
    set result [mirrored 1]
    list [format %.1f [expr {1e3 * [dict get $result lobe]}]] \
        [format %.1f [expr {1e3 * [dict get $result wsnm]}]] [dict get $result at_rail]
} -result {450.0 300.0 0}

test snm-write-wrong-side {a write of '1' read as a write of '0' fails} -body {
    failure {mirrored 0}
} -result {{HABSIZE SNM UNMEASURABLE} {the single crossing at Q - QB = 1.200 V is not on the side of the '0' being written}}

test snm-write-side-unknown {written state other than 0 or 1} -body {
    failure {mirrored 2}
} -result {{HABSIZE SNM CURVE} {written state 2 is not 0 or 1}}

# recorded write curves of run w1 (runs/snm.md), each with the figure of the
# earlier definition, the narrowest turning point of the gap, or none where
# that definition failed
set recorded {
    tt_1v2           1.2 558.68
    ss_1v2           1.2 559.47
    ff_1v2           1.2 552.92
    sf_1v2           1.2 503.82
    sf_0v9           0.9 411.73
    fs_1v2           1.2 none
    ss_sample_21_1v2 1.2 none
}

proc recorded {name vdd} {
    set base [file join $::cases recorded $name]
    set result [::habsize::snm::margin write ${base}_q.txt ${base}_qb.txt $vdd]
    list [format %.2f [expr {1e3 * [dict get $result wsnm]}]] [dict get $result at_rail]
}

test snm-write-recorded-unchanged {figures of the earlier definition unchanged} -body {
    set changed {}
    foreach {name vdd earlier} $recorded {
        if {$earlier ne "none" && [recorded $name $vdd] ne [list $earlier 0]} {
            lappend changed $name [recorded $name $vdd]
        }
    }
    set changed
} -result {}

test snm-write-recorded-new {where the earlier definition failed} -body {
    set found {}
    foreach {name vdd earlier} $recorded {
        if {$earlier eq "none"} {
            lappend found $name [recorded $name $vdd]
        }
    }
    set found
} -result {fs_1v2 {599.15 1} ss_sample_21_1v2 {571.14 0}}

# square-law model of the cell, written by tests/cases/snm/make_model.tcl,
# PG given as beta_PG / beta_PD
proc model {name {qbname {}}} {
    set result [margin write $name $qbname]
    list [dict get $result wsnm] [dict get $result at_rail]
}

test snm-write-model-growing-pg {PG scaled 1, 1.2, 2 and 6 times: never falls, never fails} -body {
    set figures {}
    set previous 0.0
    foreach name {model_pg1p5 model_pg1p8 model_pg3p0 model_pg9p0} {
        lassign [model $name] wsnm mark
        lappend figures $wsnm $mark [expr {$wsnm >= $previous}]
        set previous $wsnm
    }
    set figures
} -result {495.0 0 1 497.5 0 1 650.8 1 1 699.5 1 1}

test snm-write-model-fails {PG at 0.075 of PD, the old state survives} -body {
    failure {model model_pg0p075}
} -result {{HABSIZE SNM UNMEASURABLE} {the curves cross again, so the old state survives the write}}

test snm-write-model-narrow {PG at 0.105 of PD, a gap below 150 mV} -body {
    model model_pg0p105
} -result {126.5 0}

test snm-write-model-cut-short {Q(QB) sweeps cut short above 0 V fail} -body {
    list [failure {model model_pg0p075 model_pg0p075_cut}] [failure {model model_pg0p105 model_pg0p105_cut}]
} -result {{{HABSIZE SNM CURVE} {model_pg0p075_cut_qb.txt: forced voltage starts at 0.4, not at 0}} {{HABSIZE SNM CURVE} {model_pg0p105_cut_qb.txt: forced voltage starts at 0.2, not at 0}}}

# A neck that falls between the points of a coarse sweep is not seen, and the
# rail square stands in for it.
test snm-write-model-step {PG at 3 of PD, 5 mV and 1 mV steps within 10 mV} -body {
    set coarse [lindex [model model_pg3p0] 0]
    set fine [lindex [model model_pg3p0_1mv] 0]
    puts "model PG 3 of PD: wsnm $coarse mV in 5 mV steps, $fine mV in 1 mV steps"
    expr {abs($coarse - $fine) <= 10.0}
} -result 1

# separations given directly, u in steps of 10 mV from -0.5 V
proc pairs {separations} {
    set result {}
    set u -0.5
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

# WSNM in mV of D, and the rail mark
proc gap {separations} {
    set result [::habsize::snm::write_margin [pairs $separations]]
    list [square $result wsnm] [dict get $result at_rail]
}

test snm-write-first-neck-narrower {two necks, the first narrower} -body {
    gap {0 0.5 1.0 0.4 0.8 0.6 0.9}
} -result {400.0 0}

test snm-write-second-neck-narrower {two necks, the second narrower} -body {
    gap {0 0.5 1.0 0.6 0.8 0.4 0.9}
} -result {400.0 0}

test snm-write-narrower-at-end {gap narrower at the rail than at its neck} -body {
    gap {0 1.0 0.4 0.8 0.3}
} -result {300.0 1}

test snm-write-wider-at-end {gap wider at the rail than at its neck} -body {
    gap {0 1.0 0.4 0.8 0.5}
} -result {400.0 0}

test snm-write-neck-below-rail {neck 0.5 mV below the rail line} -body {
    gap {0 0.5 1.0 0.6 0.8 0.6005}
} -result {600.0 0}

test snm-write-rail-below-neck {rail line 0.5 mV below the neck} -body {
    gap {0 0.5 1.0 0.6005 0.8 0.6}
} -result {600.0 1}

test snm-write-never-falls {separation rising to the rail} -body {
    gap {0 0.3 0.6 0.9}
} -result {900.0 1}

test snm-write-dip-within-turn {a dip 0.1 mV short of the turn is no peak} -body {
    gap {0 0.5 1.0 0.9991 1.2}
} -result {1200.0 1}

test snm-write-dip-past-turn {a dip 0.1 mV past the turn is the neck} -body {
    gap {0 0.5 1.0 0.9989 1.2}
} -result {998.9 0}

test snm-write-tail-left-out {a tail beyond the new state is no lobe} -body {
    set result [::habsize::snm::write_margin [pairs {-0.2 0.3 0.9 0.5 0.7}]]
    list [square $result lobe] [square $result wsnm] [dict get $result at_rail]
} -result {900.0 500.0 0}

test snm-write-crossing-high {a lone crossing at Q above QB fails a write of '0'} -body {
    set result {}
    foreach pair [pairs {0 0.5 1.0 0.6 0.8}] {
        lappend result [list [expr {[lindex $pair 0] + 1.0}] [lindex $pair 1]]
    }
    failure {::habsize::snm::write_margin $result}
} -result {{HABSIZE SNM UNMEASURABLE} {the single crossing at Q - QB = 0.707 V is not on the side of the '0' being written}}

# broken curve files
test snm-file-missing {missing file} -body {
    failure {margin hold nosuch equal}
} -result {{HABSIZE SNM CURVE} {nosuch_q.txt: no such curve file}}

test snm-file-empty {empty file} -body {
    curve empty_q.txt {}
    failure {::habsize::snm::read_curve [file join [temporaryDirectory] empty_q.txt] 1.2}
} -result {{HABSIZE SNM CURVE} {empty_q.txt: fewer than two points}}

test snm-file-garbled {garbled line} -body {
    curve garbled_q.txt {{0.000 1.200} {0.001 1.19x} {0.002 1.198}}
    failure {::habsize::snm::read_curve [file join [temporaryDirectory] garbled_q.txt] 1.2}
} -result {{HABSIZE SNM CURVE} {garbled_q.txt:2: not a line of two numbers: 0.001 1.19x}}

test snm-file-three-columns {line of three numbers} -body {
    curve columns_q.txt {{0.000 1.200 0} {0.001 1.199 0}}
    failure {::habsize::snm::read_curve [file join [temporaryDirectory] columns_q.txt] 1.2}
} -result {{HABSIZE SNM CURVE} {columns_q.txt:1: not a line of two numbers: 0.000 1.200 0}}

test snm-file-nan {a nan is no voltage} -body {
    curve nan_q.txt {{0.000 1.200} {0.001 nan}}
    failure {::habsize::snm::read_curve [file join [temporaryDirectory] nan_q.txt] 1.2}
} -result {{HABSIZE SNM CURVE} {nan_q.txt:2: not a voltage: 0.001 nan}}

test snm-file-rising {read voltage rising by 0.2 mV} -body {
    curve rising_q.txt {{0.000 1.2000} {0.001 1.1990} {0.002 1.1992} {0.003 1.1980}}
    failure {::habsize::snm::read_curve [file join [temporaryDirectory] rising_q.txt] 1.2}
} -result {{HABSIZE SNM CURVE} {rising_q.txt:3: read voltage rises from 1.199 to 1.1992, more than the solver's 26.0 uV, the curve is not monotonic}}

# allowed rise 2 * (1e-5 * 1.199026 + 1e-6) = 25.98 uV near VDD
test snm-file-rising-high {a rise of 25.9 uV passes near VDD, one of 26.1 uV fails} -body {
    curve high_in_q.txt {{0.0 1.2000000} {0.4 1.1990000} {0.8 1.1990259} {1.2 0.0010000}}
    curve high_out_q.txt {{0.0 1.2000000} {0.4 1.1990000} {0.8 1.1990261} {1.2 0.0010000}}
    list [llength [::habsize::snm::read_curve [file join [temporaryDirectory] high_in_q.txt] 1.2]] \
        [failure {::habsize::snm::read_curve [file join [temporaryDirectory] high_out_q.txt] 1.2}]
} -result {4 {{HABSIZE SNM CURVE} {high_out_q.txt:3: read voltage rises from 1.199 to 1.1990261, more than the solver's 26.0 uV, the curve is not monotonic}}}

# allowed rise 2 * (1e-5 * 0.00102 + 1e-6) = 2.02 uV near 0 V
test snm-file-rising-low {a rise of 2.00 uV passes near 0 V, one of 2.05 uV fails} -body {
    curve low_in_q.txt {{0.000 0.00300} {0.001 0.00100} {0.002 0.00100200} {0.003 0.00050}}
    curve low_out_q.txt {{0.000 0.00300} {0.001 0.00100} {0.002 0.00100205} {0.003 0.00050}}
    list [llength [::habsize::snm::read_curve [file join [temporaryDirectory] low_in_q.txt] 0.003]] \
        [failure {::habsize::snm::read_curve [file join [temporaryDirectory] low_out_q.txt] 0.003}]
} -result {4 {{HABSIZE SNM CURVE} {low_out_q.txt:3: read voltage rises from 0.001 to 0.00100205, more than the solver's 2.0 uV, the curve is not monotonic}}}

# 7 uV a step from 1.199 V, 25.98 uV allowed above the lowest point
test snm-file-rising-slow {a climb of 28 uV in four steps fails, one of 25 uV passes} -body {
    curve slow_out_q.txt {{0.0 1.2} {0.2 1.199} {0.4 1.199007} {0.6 1.199014} {0.8 1.199021} {1.0 1.199028} {1.2 0.001}}
    curve slow_in_q.txt {{0.0 1.2} {0.2 1.199} {0.4 1.199007} {0.6 1.199014} {0.8 1.199021} {1.0 1.199025} {1.2 0.001}}
    list [failure {::habsize::snm::read_curve [file join [temporaryDirectory] slow_out_q.txt] 1.2}] \
        [llength [::habsize::snm::read_curve [file join [temporaryDirectory] slow_in_q.txt] 1.2]]
} -result {{{HABSIZE SNM CURVE} {slow_out_q.txt:6: read voltage rises from 1.199 to 1.199028, more than the solver's 26.0 uV, the curve is not monotonic}} 7}

test snm-rise-allowed-order {the larger level sets the allowed rise, in both orders and below 0 V} -body {
    lmap pair {{1.0 0.5} {0.5 1.0} {-1.0 0.5} {0.5 -1.0}} {
        format %.2f [expr {1e6 * [::habsize::snm::rise_allowed {*}$pair]}]
    }
} -result {22.00 22.00 22.00 22.00}

# the decks that write curves carry the tolerances that the check assumes
test snm-deck-tolerances {snm, snm_open and node_x set reltol and vntol as snm.tcl has them} -body {
    set want "reltol=$::habsize::snm::reltol vntol=$::habsize::snm::vntol"
    lmap name {snm snm_open node_x} {
        set channel [open [file join $root xschem ${name}_tb.sch] r]
        set text [read $channel]
        close $channel
        set found [regexp -all -inline -line {^\.option\s+(.*\S)\s*$} $text]
        expr {[lindex $found 1] eq $want && [llength $found] == 2 ? "$name ok" : "$name: $found"}
    }
} -result {{snm ok} {snm_open ok} {node_x ok}}

test snm-file-forced-repeats {forced voltage that does not rise} -body {
    curve repeat_q.txt {{0.000 1.200} {0.001 1.199} {0.001 1.198}}
    failure {::habsize::snm::read_curve [file join [temporaryDirectory] repeat_q.txt] 1.2}
} -result {{HABSIZE SNM CURVE} {repeat_q.txt:3: forced voltage 0.001 does not rise}}

test snm-file-far-high {read voltage of 5 kV on the first line} -body {
    failure {::habsize::snm::read_curve [file join $cases checks far_high_q.txt] 1.2}
} -result {{HABSIZE SNM CURVE} {checks/far_high_q.txt:2: not a voltage: 0.000 5000}}

test snm-file-far-low {read voltage of -5 kV on the last line} -body {
    failure {::habsize::snm::read_curve [file join $cases checks far_low_q.txt] 1.2}
} -result {{HABSIZE SNM CURVE} {checks/far_low_q.txt:4: not a voltage: 1.200 -5000}}

# read voltage bounded at -10% and 110% of VDD
proc reading {first last} {
    curve reading_q.txt [list "0.000 $first" {0.600 0.600} "1.200 $last"]
    failure {llength [::habsize::snm::read_curve [file join [temporaryDirectory] reading_q.txt] 1.2]}
}

test snm-file-read-high-within {read voltage 1 mV below 1.32 V passes} -body {
    reading 1.319 0.0
} -result {accepted 3}

test snm-file-read-high-past {read voltage 1 mV above 1.32 V fails} -body {
    reading 1.321 0.0
} -result {{HABSIZE SNM CURVE} {reading_q.txt: read voltage 1.321 at 0.0 lies outside -0.12 to 1.32 V}}

test snm-file-read-low-within {read voltage 1 mV above -0.12 V passes} -body {
    reading 1.2 -0.119
} -result {accepted 3}

test snm-file-read-low-past {read voltage 1 mV below -0.12 V fails} -body {
    reading 1.2 -0.121
} -result {{HABSIZE SNM CURVE} {reading_q.txt: read voltage -0.121 at 1.2 lies outside -0.12 to 1.32 V}}

# in-process curves, past read_curve, whose rotated u repeats
proc points {file} {
    set result {}
    foreach line [lrange [split [string trim [::tcltest::viewFile $file]] \n] 1 end] {
        lappend result $line
    }
    return $result
}

test snm-rotate-u-repeats {curve A with one u on two points} -body {
    set q [points [file join $cases checks u_repeats_q.txt]]
    set qb [points [file join $cases checks u_repeats_qb.txt]]
    failure {::habsize::snm::margin_of hold $q $qb}
} -result {{HABSIZE SNM CURVE} {curve forced on q folds back along the 45-degree axis}}

test snm-rotate-u-repeats-b {curve B with one u on two points} -body {
    set q [points [file join $cases checks u_repeats_qb.txt]]
    set qb [points [file join $cases checks u_repeats_q.txt]]
    failure {::habsize::snm::margin_of write $q $qb}
} -result {{HABSIZE SNM CURVE} {curve forced on qb folds back along the 45-degree axis}}

# forced axis from 0 to VDD in 10 mV steps, its ends moved or points left out
proc span {first last {skip {}}} {
    set lines {}
    for {set step 0} {$step <= 120} {incr step} {
        set x [expr {$step == 0 ? $first : ($step == 120 ? $last : 0.01 * $step)}]
        if {[lsearch -exact $skip $step] < 0} {
            lappend lines [format "%.5f %.5f" $x [expr {1.2 - $x}]]
        }
    }
    curve span_q.txt $lines
    failure {llength [::habsize::snm::read_curve [file join [temporaryDirectory] span_q.txt] 1.2]}
}

test snm-file-start-within {first point 4.9 mV above 0 passes} -body {
    span 0.0049 1.2
} -result {accepted 121}

test snm-file-start-past {first point 5.1 mV above 0 fails} -body {
    span 0.0051 1.2
} -result {{HABSIZE SNM CURVE} {span_q.txt: forced voltage starts at 0.0051, not at 0}}

test snm-file-end-within {last point 4.9 mV below VDD passes} -body {
    span 0.0 1.1951
} -result {accepted 121}

test snm-file-end-past {last point 5.1 mV below VDD fails} -body {
    span 0.0 1.1949
} -result {{HABSIZE SNM CURVE} {span_q.txt: forced voltage ends at 1.1949, not at VDD 1.2}}

test snm-file-end-beyond {last point 5.1 mV above VDD fails} -body {
    span 0.0 1.2051
} -result {{HABSIZE SNM CURVE} {span_q.txt: forced voltage ends at 1.2051, not at VDD 1.2}}

test snm-file-point-missing {one point left out} -body {
    span 0.0 1.2 {40}
} -result {{HABSIZE SNM CURVE} {span_q.txt: forced voltage jumps from 0.39 by 0.02 V}}

test snm-file-step-within {a step 1.4 times the median passes} -body {
    curve step_q.txt {{0.000 0.034} {0.010 0.024} {0.024 0.010} {0.034 0.000}}
    failure {llength [::habsize::snm::read_curve [file join [temporaryDirectory] step_q.txt] 0.034]}
} -result {accepted 4}

test snm-file-step-past {a step 1.6 times the median fails} -body {
    curve step_q.txt {{0.000 0.036} {0.010 0.026} {0.026 0.010} {0.036 0.000}}
    failure {llength [::habsize::snm::read_curve [file join [temporaryDirectory] step_q.txt] 0.036]}
} -result {{HABSIZE SNM CURVE} {step_q.txt: forced voltage jumps from 0.01 by 0.016 V}}

test snm-file-supply-garbled {a supply that is no voltage} -body {
    failure {margin hold equal {} 1v2}
} -result {{HABSIZE SNM CURVE} {supply 1v2 is not a positive voltage}}

test snm-mode-unknown {unknown mode} -body {
    failure {margin retention equal}
} -result {{HABSIZE SNM CURVE} {unknown mode retention, expected hold, read or write}}

# bench figures from a run folder
test snm-bench-figures {nine lines in mV, 0.9 and 0.6 V scaled} -body {
    ::habsize::snm::bench [run_folder [file join [temporaryDirectory] run] right_smaller write_gap]
} -result {{hsnm = 410.00} {rsnm = 410.00} {wsnm = 300.00} {wsnm_at_rail = 0} {hsnm_0v9 = 307.50} {rsnm_0v9 = 307.50} {wsnm_0v9 = 225.00} {wsnm_0v9_at_rail = 0} {hsnm_0v6 = 205.00}}

test snm-bench-rail {a rail square is marked} -body {
    set lines [::habsize::snm::bench [run_folder [file join [temporaryDirectory] run] equal write_no_gap]]
    lsearch -all -inline -regexp $lines {^wsnm(_0v9)?[ _:]}
} -result {{wsnm = 536.00} {wsnm_at_rail = 1} {wsnm_0v9 = 402.00} {wsnm_0v9_at_rail = 1}}

test snm-bench-crosses-again {a failed write prints failed, never a number} -body {
    set lines [::habsize::snm::bench [run_folder [file join [temporaryDirectory] run] equal write_weak]]
    lsearch -all -inline -regexp $lines {^wsnm(_0v9)?[ _:]}
} -result {{wsnm = failed} {wsnm: the curves cross again, so the old state survives the write} {wsnm_0v9 = failed} {wsnm_0v9: the curves cross again, so the old state survives the write}}

# lines of a run folder, the folder left out
proc bench_lines {folder} {
    string map [list $folder/ {}] [::habsize::snm::bench $folder]
}

test snm-bench-missing-file {a missing 0.9 V curve fails that figure alone} -body {
    set folder [run_folder [file join [temporaryDirectory] run] equal write_gap]
    file delete [file join $folder snm_write_0v9_qb.txt]
    bench_lines $folder
} -result {{hsnm = 450.00} {rsnm = 450.00} {wsnm = 300.00} {wsnm_at_rail = 0} {hsnm_0v9 = 337.50} {rsnm_0v9 = 337.50} {wsnm_0v9 = failed} {wsnm_0v9: snm_write_0v9_qb.txt: no such curve file} {hsnm_0v6 = 225.00}}

test snm-bench-cut-short {a 0.9 V curve cut short fails that figure alone} -body {
    set folder [run_folder [file join [temporaryDirectory] run] equal write_gap]
    set file [file join $folder snm_write_0v9_qb.txt]
    set points [::habsize::snm::read_curve $file 0.9]
    set channel [open $file w]
    foreach point [lrange $points 20 end] {
        puts $channel $point
    }
    close $channel
    lrange [bench_lines $folder] 6 7
} -result {{wsnm_0v9 = failed} {wsnm_0v9: snm_write_0v9_qb.txt: forced voltage starts at 0.15, not at 0}}

test snm-bench-wrong-supply {1.2 V curves under the 0.9 V names fail} -body {
    set folder [run_folder [file join [temporaryDirectory] run] equal write_gap]
    foreach forced {q qb} {
        file copy -force [file join $folder snm_write_1v2_$forced.txt] [file join $folder snm_write_0v9_$forced.txt]
    }
    lrange [bench_lines $folder] 6 7
} -result {{wsnm_0v9 = failed} {wsnm_0v9: snm_write_0v9_q.txt: forced voltage ends at 1.2, not at VDD 0.9}}

test snm-script-bench {script mode reads SIGNOFF_DIR} -body {
    set folder [run_folder [file join [temporaryDirectory] run] equal write_gap]
    set ::env(SIGNOFF_DIR) $folder
    set result [script bench]
    unset ::env(SIGNOFF_DIR)
    lrange [split [lindex $result 1] \n] 2 3
} -result {{wsnm = 300.00} {wsnm_at_rail = 0}}

test snm-script-write {script mode prints the lobe, the figure and the mark} -body {
    script write [file join $cases write_narrowing_q.txt] [file join $cases write_narrowing_qb.txt] 1.2
} -result {0 {lobe = 534.38
wsnm = 523.81
at_rail = 1}}

test snm-script-missing {script mode exits 1 on a missing file} -body {
    script hold [file join $cases nosuch_q.txt] [file join $cases equal_qb.txt] 1.2
} -result {1 {snm.tcl: nosuch_q.txt: no such curve file}}

test snm-script-usage {script mode without a supply} -body {
    lindex [script hold [file join $cases equal_q.txt] [file join $cases equal_qb.txt]] 0
} -result 1

file delete -force [file join [temporaryDirectory] run]
cleanupTests
