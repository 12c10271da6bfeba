# habsize sweep: ranges, grids and options, and the command's refusals

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root habsize]
package require habsize::sweep

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] habsize-sweep-[pid]]
file delete -force $scratch
file mkdir $scratch

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] [string map [list $::scratch/ {}] $message]]
}

proc values {name text} {
    failure [list ::habsize::sweep::values ppn10t $name $text]
}

# one range
test sweep-values-range {LO to HI in steps, both ends taken} -body {
    ::habsize::sweep::values ppn10t wpg 0.42:0.44:0.005
} -result {0.42 0.425 0.43 0.435 0.44}

test sweep-values-one {LO equal to HI, one value} -body {
    ::habsize::sweep::values ppn10t wpg 0.63:0.63:0.005
} -result 0.63

test sweep-values-short-of-hi {a HI between steps is not reached} -body {
    ::habsize::sweep::values ppn10t wpg 0.42:0.5:0.05
} -result {0.42 0.47}

# (0.72 - 0.42) / 0.1 is 2.9999999999999996 in doubles, (0.57 - 0.42) / 0.05 2.999999999999999
test sweep-values-rounding {steps that do not divide exactly in binary} -body {
    list [::habsize::sweep::values ppn10t wpg 0.42:0.72:0.1] [::habsize::sweep::values ppn10t wpg 0.42:0.57:0.05]
} -result {{0.42 0.52 0.62 0.72} {0.42 0.47 0.52 0.57}}

test sweep-values-forms {a leading point and a trailing zero} -body {
    list [::habsize::sweep::values ppn10t wpg .42:.43:.005] [::habsize::sweep::values ppn10t wpg 0.420:0.430:0.0050]
} -result {{0.42 0.425 0.43} {0.42 0.425 0.43}}

test sweep-values-bad-range {not LO:HI:STEP in plain numbers} -body {
    lmap text {0.42:0.5 0.42:0.5:0.005:1 0.42-0.5-0.005 a:b:c -0.42:0.5:0.005 0.42:0.5:5e-3 0.42u:0.5:0.005 0.42::0.005 {} {0.42 : 0.5 : 0.005}} {
        lindex [values wpg $text] 1
    }
} -result {{-vary wpg 0.42:0.5: bad range, expected LO:HI:STEP in um} {-vary wpg 0.42:0.5:0.005:1: bad range, expected LO:HI:STEP in um} {-vary wpg 0.42-0.5-0.005: bad range, expected LO:HI:STEP in um} {-vary wpg a:b:c: bad range, expected LO:HI:STEP in um} {-vary wpg -0.42:0.5:0.005: bad range, expected LO:HI:STEP in um} {-vary wpg 0.42:0.5:5e-3: bad range, expected LO:HI:STEP in um} {-vary wpg 0.42u:0.5:0.005: bad range, expected LO:HI:STEP in um} {-vary wpg 0.42::0.005: bad range, expected LO:HI:STEP in um} {-vary wpg : bad range, expected LO:HI:STEP in um} {-vary wpg 0.42 : 0.5 : 0.005: bad range, expected LO:HI:STEP in um}}

test sweep-values-lo-above-hi {LO one grid step above HI} -body {
    values wpg 0.425:0.42:0.005
} -result {{HABSIZE SWEEP} {-vary wpg 0.425:0.42:0.005: bad range, LO is above HI}}

test sweep-values-step-zero {a step of zero, written two ways} -body {
    list [values wpg 0.42:0.5:0] [values wpg 0.42:0.5:0.000]
} -result {{{HABSIZE SWEEP} {-vary wpg 0.42:0.5:0: a step of zero}} {{HABSIZE SWEEP} {-vary wpg 0.42:0.5:0.000: a step of zero}}}

test sweep-values-off-grid {LO, HI and STEP off the 5 nm grid} -body {
    list [values wpg 0.421:0.5:0.005] [values wpg 0.42:0.502:0.005] [values wpg 0.42:0.5:0.003]
} -result {{{HABSIZE SWEEP} {-vary wpg 0.421:0.5:0.005: 0.421 um is off the 0.005 um grid}} {{HABSIZE SWEEP} {-vary wpg 0.42:0.502:0.005: 0.502 um is off the 0.005 um grid}} {{HABSIZE SWEEP} {-vary wpg 0.42:0.5:0.003: 0.003 um is off the 0.005 um grid}}}

# size reader limits, one grid step past each and at each
test sweep-values-w-limit {W of an LVT device: 0.40 and 0.415 fail, 0.42 passes} -body {
    list [values wpg 0.40:0.5:0.005] [values wpg 0.415:0.5:0.005] [values wpg 0.42:0.42:0.005]
} -result {{{HABSIZE SWEEP} {-vary wpg 0.40:0.5:0.005: 0.40 um is below 0.42 um, where the kit has no model}} {{HABSIZE SWEEP} {-vary wpg 0.415:0.5:0.005: 0.415 um is below 0.42 um, where the kit has no model}} {accepted 0.42}}

test sweep-values-lvt-l-limit {L of an LVT device: 0.30 and 0.345 fail, 0.35 passes} -body {
    list [values lpg 0.30:0.4:0.005] [values lpx 0.345:0.4:0.005] [values lpd 0.35:0.35:0.005]
} -result {{{HABSIZE SWEEP} {-vary lpg 0.30:0.4:0.005: 0.30 um is below 0.35 um, the shortest low-threshold length allowed}} {{HABSIZE SWEEP} {-vary lpx 0.345:0.4:0.005: 0.345 um is below 0.35 um, the shortest low-threshold length allowed}} {accepted 0.35}}

test sweep-values-kit-limit {nfet_01v8 of the read stack: L 0.145 and W 0.415 fail, 0.15 and 0.42 pass} -body {
    list [values lra 0.145:0.2:0.005] [values wrd 0.415:0.5:0.005] [values lrd 0.15:0.15:0.005] [values wra 0.42:0.42:0.005]
} -result {{{HABSIZE SWEEP} {-vary lra 0.145:0.2:0.005: 0.145 um is below 0.15 um, the kit minimum for nfet_01v8}} {{HABSIZE SWEEP} {-vary wrd 0.415:0.5:0.005: 0.415 um is below 0.42 um, where the kit has no model}} {accepted 0.15} {accepted 0.42}}

test sweep-values-most {2000 values pass, 2001 fail} -body {
    list [llength [::habsize::sweep::values ppn10t wpg 0.42:10.415:0.005]] [values wpg 0.42:10.42:0.005]
} -result {2000 {{HABSIZE SWEEP} {-vary wpg 0.42:10.42:0.005: 2001 values, more than 2000}}}

# expr reads 010 as octal 8 and refuses 08, where the size reader reads both in decimal
test sweep-values-leading-zero {whole numbers with a leading zero are decimal} -body {
    list [values wpd 010:010:0.005] [values wpd 08:08:0.005]
} -result {{accepted 10} {accepted 8}}

# grids
test sweep-grid-order {two ranges, the first varying slowest} -body {
    ::habsize::sweep::grid ppn10t {wpg 0.42:0.425:0.005 lpg 0.35:0.36:0.005}
} -result {{wpg 0.42 lpg 0.35} {wpg 0.42 lpg 0.355} {wpg 0.42 lpg 0.36} {wpg 0.425 lpg 0.35} {wpg 0.425 lpg 0.355} {wpg 0.425 lpg 0.36}}

test sweep-grid-one {one parameter, one point} -body {
    ::habsize::sweep::grid ppn10t {wpx 0.84:0.84:0.005}
} -result {{wpx 0.84}}

test sweep-grid-odd {a parameter without its range} -body {
    list [failure {::habsize::sweep::grid ppn10t {wpg}}] [failure {::habsize::sweep::grid ppn10t {wpg 0.42:0.5:0.005 lpg}}]
} -result {{{HABSIZE SWEEP} {-vary {wpg}: expected pairs of a parameter and LO:HI:STEP}} {{HABSIZE SWEEP} {-vary {wpg 0.42:0.5:0.005 lpg}: expected pairs of a parameter and LO:HI:STEP}}}

test sweep-grid-not-list {text that is not a list} -body {
    failure {::habsize::sweep::grid ppn10t "\{wpg 0.42:0.5:0.005"}
} -result [list {HABSIZE SWEEP} "-vary \{\{wpg 0.42:0.5:0.005\}: expected pairs of a parameter and LO:HI:STEP"]

test sweep-grid-empty {nothing varied} -body {
    failure {::habsize::sweep::grid ppn10t {}}
} -result {{HABSIZE SWEEP} {-vary {}: empty grid, no parameter is varied}}

test sweep-grid-unknown {a parameter the cell lacks, and one of the 10T cell on the 6T cell} -body {
    list [failure {::habsize::sweep::grid ppn10t {wpz 0.42:0.5:0.005}}] [failure {::habsize::sweep::grid sram6t {wpx 0.84:0.84:0.005}}]
} -result {{{HABSIZE SWEEP} {-vary: unknown parameter wpz of ppn10t; parameters: wpd, lpd, wpu, lpu, wpx, lpx, wpg, lpg, wra, lra, wrd, lrd}} {{HABSIZE SWEEP} {-vary: unknown parameter wpx of sram6t; parameters: wpd, lpd, wpu, lpu, wpg, lpg}}}

test sweep-grid-twice {a parameter given twice} -body {
    failure {::habsize::sweep::grid ppn10t {wpg 0.42:0.5:0.005 lpg 0.35:0.4:0.05 wpg 0.6:0.7:0.05}}
} -result {{HABSIZE SWEEP} {-vary: wpg given twice}}

test sweep-grid-limit {a range below its limit, after a good one} -body {
    failure {::habsize::sweep::grid ppn10t {wpg 0.42:0.5:0.005 lpg 0.30:0.4:0.05}}
} -result {{HABSIZE SWEEP} {-vary lpg 0.30:0.4:0.05: 0.30 um is below 0.35 um, the shortest low-threshold length allowed}}

test sweep-grid-most {40 by 50 points pass, 3 by 23 by 29 fail} -body {
    list [llength [::habsize::sweep::grid ppn10t {wpg 0.42:0.615:0.005 lpg 0.35:0.595:0.005}]] \
        [failure {::habsize::sweep::grid ppn10t {wpg 0.42:0.43:0.005 lpg 0.35:0.46:0.005 wpd 0.42:0.56:0.005}}]
} -result {2000 {{HABSIZE SWEEP} {-vary: 2001 points, more than 2000}}}

# options
test sweep-options {defaults, and words a shell split} -body {
    list [::habsize::sweep::options {ppn10t -vary {wpg 0.42:0.5:0.005}}] \
        [::habsize::sweep::options [list ppn10t -vary "\{wpg" "0.42:0.5:0.005\}" -corners "\{tt" "ss\}" -j 4]]
} -result {{cell ppn10t vary {wpg 0.42:0.5:0.005} runs {} seed 0 corners all benches all j {} out {}} {cell ppn10t vary {wpg 0.42:0.5:0.005} runs {} seed 0 corners {tt ss} benches all j 4 out {}}}

test sweep-options-refused {no cell, no -vary, an unknown option, a missing value, a stray word} -body {
    lmap arguments {{} {-vary {wpg 0.42:0.5:0.005}} {ppn10t} {ppn10t -vary {wpg 0.42:0.5:0.005} -sample 2} {ppn10t -vary} {ppn10t -vary {wpg 0.42:0.5:0.005} tt}} {
        lindex [failure {::habsize::sweep::options $arguments}] 1
    }
} -result {{usage: habsize sweep CELL -vary {PARAM LO:HI:STEP ...} ?-runs N? ?-seed S? ?-corners {...}? ?-benches {...}? ?-j N? ?-out FOLDER?} {usage: habsize sweep CELL -vary {PARAM LO:HI:STEP ...} ?-runs N? ?-seed S? ?-corners {...}? ?-benches {...}? ?-j N? ?-out FOLDER?} {-vary is missing; usage: habsize sweep CELL -vary {PARAM LO:HI:STEP ...} ?-runs N? ?-seed S? ?-corners {...}? ?-benches {...}? ?-j N? ?-out FOLDER?} {Illegal option "-sample"; usage: habsize sweep CELL -vary {PARAM LO:HI:STEP ...} ?-runs N? ?-seed S? ?-corners {...}? ?-benches {...}? ?-j N? ?-out FOLDER?} {Option "vary" requires an argument; usage: habsize sweep CELL -vary {PARAM LO:HI:STEP ...} ?-runs N? ?-seed S? ?-corners {...}? ?-benches {...}? ?-j N? ?-out FOLDER?} {unexpected tt; usage: habsize sweep CELL -vary {PARAM LO:HI:STEP ...} ?-runs N? ?-seed S? ?-corners {...}? ?-benches {...}? ?-j N? ?-out FOLDER?}}

# mismatch samples
proc option {name arguments} {
    set result [failure [list ::habsize::sweep::options [list ppn10t -vary {wpg 0.42:0.5:0.005} {*}$arguments]]]
    if {[lindex $result 0] eq "accepted"} {
        return [list accepted [dict get [lindex $result 1] $name]]
    }
    return $result
}

test sweep-options-samples {-runs and -seed in the options} -body {
    ::habsize::sweep::options {ppn10t -vary {wpg 0.42:0.5:0.005} -runs 40 -seed 11 -corners tt}
} -result {cell ppn10t vary {wpg 0.42:0.5:0.005} runs 40 seed 11 corners tt benches all j {} out {}}

test sweep-options-runs-limit {-runs 1 fails, 2 passes, and -seed is 0 by default} -body {
    list [option runs {-runs 1}] [option runs {-runs 2}] [option seed {-runs 2}]
} -result {{{HABSIZE SWEEP} {-runs 1 is not a whole number of at least 2}} {accepted 2} {accepted 0}}

test sweep-options-runs-garbled {-runs that are not whole numbers, and a leading zero} -body {
    lmap text {0 -2 2.0 2e1 x {} { 2} +2 010} {lindex [option runs [list -runs $text]] 1}
} -result {{-runs 0 is not a whole number of at least 2} {-runs -2 is not a whole number of at least 2} {-runs 2.0 is not a whole number of at least 2} {-runs 2e1 is not a whole number of at least 2} {-runs x is not a whole number of at least 2} {-runs  is not a whole number of at least 2} {-runs  2 is not a whole number of at least 2} {-runs +2 is not a whole number of at least 2} 10}

test sweep-options-runs-most {10000 samples pass, 10001 fail} -body {
    list [option runs {-runs 10000}] [option runs {-runs 10001}]
} -result {{accepted 10000} {{HABSIZE SWEEP} {-runs 10001 is more than 10000 samples a corner}}}

test sweep-options-seed-garbled {-seed -1, 1.5 and a word fail, 0 passes} -body {
    list [option seed {-runs 2 -seed -1}] [option seed {-runs 2 -seed 1.5}] [option seed {-runs 2 -seed one}] [option seed {-seed 0 -runs 2}]
} -result {{{HABSIZE SWEEP} {-seed -1 is not a whole number of at least 0}} {{HABSIZE SWEEP} {-seed 1.5 is not a whole number of at least 0}} {{HABSIZE SWEEP} {-seed one is not a whole number of at least 0}} {accepted 0}}

test sweep-options-seed-alone {-seed without -runs, even -seed 0} -body {
    list [option seed {-seed 11}] [option seed {-seed 0}]
} -result {{{HABSIZE SWEEP} {-seed 11 needs -runs N; without -runs the sweep has nominal devices only}} {{HABSIZE SWEEP} {-seed 0 needs -runs N; without -runs the sweep has nominal devices only}}}

test sweep-options-seed-bits {the last seed 2147483647 passes, one past fails} -body {
    list [option seed {-seed 214748 -runs 3647}] [option seed {-seed 214748 -runs 3648}] [option seed {-seed 999999999 -runs 2}]
} -result {{accepted 214748} {{HABSIZE SWEEP} {-seed 214748 gives seeds past 2147483647}} {{HABSIZE SWEEP} {-seed 999999999 gives seeds past 2147483647}}}

# 2000 points at 5 corners on 2 benches: nominal and 9 samples is the most
test sweep-total {200000 runs pass, 220000 fail, nominal only counts one a bench} -body {
    list [::habsize::sweep::total 2000 5 2 9] [failure {::habsize::sweep::total 2000 5 2 10}] \
        [::habsize::sweep::total 2000 5 2 {}] [failure {::habsize::sweep::total 2000 5 21 {}}]
} -result {200000 {{HABSIZE SWEEP} {220000 runs, more than 200000 in one sweep: 2000 points at 5 corners, 2 benches, nominal and 10 samples each}} 20000 {{HABSIZE SWEEP} {210000 runs, more than 200000 in one sweep: 2000 points at 5 corners, 21 benches, nominal each}}}

# The command runs on a copy of the project with nothing on PATH, so an
# input that gets through stops at the tool check and no run can start.
set project [file join $scratch project]
file mkdir $project
foreach part {bin habsize signoff sizes} {
    file copy [file join $root $part] [file join $project $part]
}
set nothing [file join $scratch nothing]
file mkdir $nothing

# exit status, message, files written to -out, and whether build/ was made
proc sweep {args} {
    global env project nothing scratch
    set out [file join $scratch out[incr ::outs]]
    file mkdir $out
    set saved $env(PATH)
    set env(PATH) $nothing
    try {
        set channel [open |[list [info nameofexecutable] [file join $project bin habsize] sweep ppn10t {*}$args -out $out 2>@1] r]
        set output [string trimright [read $channel]]
        set status [catch {close $channel} message options]
        if {$status} {
            set status [lindex [dict get $options -errorcode] end]
        }
    } finally {
        set env(PATH) $saved
    }
    set written [glob -nocomplain -tails -directory $out *]
    return [list $status [string map [list $scratch/ {}] $output] $written [file exists [file join $project build]]]
}

test sweep-cli-bad-range {not LO:HI:STEP} -body {
    sweep -vary {wpg 0.42-0.5}
} -result {1 {habsize sweep: -vary wpg 0.42-0.5: bad range, expected LO:HI:STEP in um} {} 0}

test sweep-cli-not-numbers {words for numbers} -body {
    sweep -vary {wpg low:high:step}
} -result {1 {habsize sweep: -vary wpg low:high:step: bad range, expected LO:HI:STEP in um} {} 0}

test sweep-cli-lo-above-hi {LO above HI} -body {
    sweep -vary {wpg 0.5:0.42:0.005}
} -result {1 {habsize sweep: -vary wpg 0.5:0.42:0.005: bad range, LO is above HI} {} 0}

test sweep-cli-step-zero {a step of zero} -body {
    sweep -vary {wpg 0.42:0.5:0}
} -result {1 {habsize sweep: -vary wpg 0.42:0.5:0: a step of zero} {} 0}

test sweep-cli-off-grid {off the 5 nm grid} -body {
    sweep -vary {wpg 0.42:0.5:0.001}
} -result {1 {habsize sweep: -vary wpg 0.42:0.5:0.001: 0.001 um is off the 0.005 um grid} {} 0}

test sweep-cli-unknown-parameter {a parameter the cell lacks} -body {
    sweep -vary {wpz 0.42:0.5:0.005}
} -result {1 {habsize sweep: -vary: unknown parameter wpz of ppn10t; parameters: wpd, lpd, wpu, lpu, wpx, lpx, wpg, lpg, wra, lra, wrd, lrd} {} 0}

test sweep-cli-twice {a parameter given twice} -body {
    sweep -vary {lpg 0.35:0.4:0.05 lpg 0.35:0.4:0.05}
} -result {1 {habsize sweep: -vary: lpg given twice} {} 0}

test sweep-cli-odd {an odd list} -body {
    sweep -vary {wpg 0.42:0.5:0.005 lpg}
} -result {1 {habsize sweep: -vary {wpg 0.42:0.5:0.005 lpg}: expected pairs of a parameter and LO:HI:STEP} {} 0}

test sweep-cli-below-w {wpg 0.40} -body {
    sweep -vary {wpg 0.40:0.5:0.005}
} -result {1 {habsize sweep: -vary wpg 0.40:0.5:0.005: 0.40 um is below 0.42 um, where the kit has no model} {} 0}

test sweep-cli-below-l {lpg 0.30} -body {
    sweep -vary {lpg 0.30:0.4:0.05}
} -result {1 {habsize sweep: -vary lpg 0.30:0.4:0.05: 0.30 um is below 0.35 um, the shortest low-threshold length allowed} {} 0}

test sweep-cli-limits-pass {wpg 0.42, lpg 0.35 and lra 0.15 reach the tool check} -body {
    sweep -vary {wpg 0.42:0.42:0.005 lpg 0.35:0.35:0.005 lra 0.15:0.15:0.005}
} -result {1 {habsize sweep: ngspice is not on PATH} {} 0}

test sweep-cli-empty-grid {-vary {}} -body {
    sweep -vary {}
} -result {1 {habsize sweep: -vary {}: empty grid, no parameter is varied} {} 0}

test sweep-cli-no-vary {-vary missing} -body {
    sweep -corners tt
} -result {1 {habsize sweep: -vary is missing; usage: habsize sweep CELL -vary {PARAM LO:HI:STEP ...} ?-runs N? ?-seed S? ?-corners {...}? ?-benches {...}? ?-j N? ?-out FOLDER?} {} 0}

test sweep-cli-unknown-corner {a corner the configuration lacks} -body {
    sweep -vary {wpg 0.42:0.5:0.005} -corners {tt xx}
} -result {1 {habsize sweep: unknown corner xx; corners: tt, ss, ff, sf, fs} {} 0}

test sweep-cli-no-corner {-corners {}} -body {
    sweep -vary {wpg 0.42:0.5:0.005} -corners {}
} -result {1 {habsize sweep: -corners names no corner; corners: tt, ss, ff, sf, fs} {} 0}

test sweep-cli-split-corners {-corners {tt ss} typed unquoted reaches the tool check} -body {
    sweep -vary {wpg 0.42:0.5:0.005} -corners "\{tt" "ss\}"
} -result {1 {habsize sweep: ngspice is not on PATH} {} 0}

test sweep-cli-split-vary {-vary split by the shell, with a bad range inside} -body {
    sweep -vary "\{wpg" 0.42:0.5:0.005 lpg "0.30:0.4:0.05\}"
} -result {1 {habsize sweep: -vary lpg 0.30:0.4:0.05: 0.30 um is below 0.35 um, the shortest low-threshold length allowed} {} 0}

test sweep-cli-unbalanced {a brace that is never closed} -body {
    sweep -vary {wpg 0.42:0.5:0.005} -corners "\{tt" ss
} -result [list 1 "habsize sweep: unbalanced braces in \{tt ss -out out[expr {$outs + 1}]" {} 0]

test sweep-cli-unknown-bench {a bench of no bitcell row} -body {
    sweep -vary {wpg 0.42:0.5:0.005} -benches snm_open
} -result {1 {habsize sweep: unknown bench snm_open of ppn10t; benches: snm, leak, write_trip, node_x} {} 0}

test sweep-cli-runs-one {-runs 1} -body {
    sweep -vary {wpg 0.42:0.5:0.005} -runs 1
} -result {1 {habsize sweep: -runs 1 is not a whole number of at least 2} {} 0}

test sweep-cli-seed-alone {-seed without -runs} -body {
    sweep -vary {wpg 0.42:0.5:0.005} -seed 3
} -result {1 {habsize sweep: -seed 3 needs -runs N; without -runs the sweep has nominal devices only} {} 0}

test sweep-cli-too-many-runs {2000 points at every corner and bench with 10 samples, before the tool check} -body {
    sweep -vary {wpg 0.42:10.415:0.005} -runs 10
} -result {1 {habsize sweep: 440000 runs, more than 200000 in one sweep: 2000 points at 5 corners, 4 benches, nominal and 10 samples each} {} 0}

test sweep-cli-samples-pass {-runs 2 -seed 11 reach the tool check} -body {
    sweep -vary {wpg 0.42:0.5:0.005} -runs 2 -seed 11
} -result {1 {habsize sweep: ngspice is not on PATH} {} 0}

# drc verdicts from signoff's report.json (tests/fixtures/drc)
set drc [file join $root tests fixtures drc]
proc report {name} {
    set channel [open [file join $::drc $name.json] r]
    set text [read $channel]
    close $channel
    return $text
}
set clean_hash 869c6f7261afa2f0ec808d1761e8e9e4e534fd3f9ceb58094082c165e64c8fd8
set li5_hash 4e315294719b0a176ee41449232bfb4a3768fb905c49513b62314d1d304e6b41
proc verdict {text hash} {
    failure [list ::habsize::sweep::verdict ppn10t $text $hash p1]
}

test sweep-drc-clean {a clean drawing} -body {
    set result [verdict [report clean] $clean_hash]
    list $result [::habsize::sweep::verdict_text [lindex $result 1]]
} -result {{accepted {clean 1 rules {}}} clean}

test sweep-drc-li5 {lpu 0.50: li.5 by both tools} -body {
    set result [verdict [report li5] $li5_hash]
    list $result [::habsize::sweep::verdict_text [lindex $result 1]]
} -result {{accepted {clean 0 rules {li.5 {KLayout 1 Magic 4}}}} {not clean: li.5}}

test sweep-drc-two-rules {two rules, the first item renamed and then the last, come out sorted} -body {
    set text [report li5]
    set first [regsub {"ppn10t/li.5"} $text {"ppn10t/met1.2"}]
    set last [regsub {(.*)"ppn10t/li.5"} $text {\1"ppn10t/met1.2"}]
    lmap edited [list $first $last] {
        set verdict [::habsize::sweep::verdict ppn10t $edited $li5_hash p1]
        list [dict keys [dict get $verdict rules]] [::habsize::sweep::verdict_text $verdict]
    }
} -result {{{met1.2 li.5} {not clean: li.5 met1.2}} {{li.5 met1.2} {not clean: li.5 met1.2}}}

test sweep-drc-error {a layout that signoff cannot read is no verdict} -body {
    lassign [verdict [report error] edff58f2a441868dc58c35d06f2b1c86e12e12bedfaa793a49c227672f77566e] code message
    list $code [regexp {^p1: drc item ppn10t is error: ppn10t.gds is not a readable layout: Stream has unknown format: \S+/ppn10t.gds in Layout.read$} $message]
} -result {{HABSIZE SWEEP} 1}

test sweep-drc-other-drawing {a report of another drawing} -body {
    list [verdict [report clean] $li5_hash] [verdict [string map [list ppn10t.gds other.gds] [report clean]] $clean_hash]
} -result {{{HABSIZE SWEEP} {p1: drc report.json is not of this point's ppn10t.gds}} {{HABSIZE SWEEP} {p1: drc report.json is not of this point's ppn10t.gds}}}

test sweep-drc-garbled {not JSON, empty, a list} -body {
    lmap text [list [string range [report clean] 0 100] {} {[1, 2, 3]}] {verdict $text $clean_hash}
} -result {{{HABSIZE SWEEP} {p1: drc report.json is not a JSON object}} {{HABSIZE SWEEP} {p1: drc report.json is not a JSON object}} {{HABSIZE SWEEP} {p1: drc report.json is not a JSON object}}}

test sweep-drc-no-check {a report without its drc check} -body {
    verdict [string map {{"drc": } {"lvs": }} [report clean]] $clean_hash
} -result {{HABSIZE SWEEP} {p1: drc report.json has no drc check}}

test sweep-drc-undecided {a failed item without a rule, and one without a marker count} -body {
    list [verdict [string map {ppn10t/li.5 ppn10t} [report li5]] $li5_hash] \
        [verdict [string map {{"KLayout: 1 of} {"KLayout: crashed, 1 of}} [report li5]] $li5_hash]
} -result {{{HABSIZE SWEEP} {p1: drc item ppn10t undecided: KLayout: 1 of 'li.5 : min. li enclosure of licon of 2 adjacent edges : 0.08um' at (2.055, 0.735)}} {{HABSIZE SWEEP} {p1: drc item ppn10t/li.5 undecided: KLayout: crashed, 1 of 'li.5 : min. li enclosure of licon of 2 adjacent edges : 0.08um' at (2.055, 0.735)}}}

test sweep-drc-status-against-items {failed with every item passed, passed with an item failed, no item} -body {
    set failed [regsub -all {"status": "fail"} [report li5] {"status": "pass"}]
    set failed [regsub {("drc": \{\s*"status": )"pass"} $failed {\1"fail"}]
    set passed [regsub {("drc": \{\s*"status": )"fail"} [report li5] {\1"pass"}]
    set empty [regsub {"items": \[[^\]]*\]} [report clean] {"items": []}]
    list [verdict $failed $li5_hash] [verdict $passed $li5_hash] [verdict $empty $clean_hash]
} -result {{{HABSIZE SWEEP} {p1: drc failed with no failed item}} {{HABSIZE SWEEP} {p1: drc passed with a failed item}} {{HABSIZE SWEEP} {p1: drc report.json judged no item}}}

test sweep-drc-done {no report in the folder, and the report of an unreadable drawing} -body {
    set folder [file join $scratch point]
    file mkdir $folder
    set channel [open [file join $folder ppn10t.gds] w]
    puts $channel junk
    close $channel
    set missing [failure {::habsize::sweep::drc_done ppn10t $folder}]
    file mkdir [file join $folder build signoff ppn10t]
    file copy [file join $drc error.json] [file join $folder build signoff ppn10t report.json]
    list $missing [lindex [failure {::habsize::sweep::drc_done ppn10t $folder}] 1 0]
} -result {{{HABSIZE SWEEP} {point: no drc report, see drc.log}} point:}

test sweep-drc-job {the configuration and script written into a point's folder} -body {
    set folder [file join $scratch job]
    file mkdir $folder
    set job [::habsize::sweep::drc_job ppn10t $folder]
    set channel [open [file join $folder drc.toml] r]
    set toml [read $channel]
    close $channel
    list [dict get $job finish] [string map [list $scratch/ {}] $toml] [exec signoff validate [file join $folder drc.toml]]
} -result {{::habsize::sweep::drc_done ppn10t} {# drc of one sweep point, written by habsize sweep
name = "ppn10t"
kind = "analog"
kit = "sky130"

[[cell]]
name = "ppn10t"
layout = "ppn10t.gds"
schematic = "ppn10t.spice"
} {The keys, types and limits are valid. No check was run.}}

file delete -force $scratch
cleanupTests
