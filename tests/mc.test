# habsize mc: options, and the command with stand-in ngspice runs

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root habsize]
package require habsize::mc
set cases [file join $root tests cases mc]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] habsize-mc-[pid]]
file delete -force $scratch
file mkdir $scratch

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] [string map [list $::scratch/ {}] $message]]
}

proc option {name arguments} {
    set result [failure [list ::habsize::mc::options [list ppn10t {*}$arguments]]]
    if {[lindex $result 0] eq "accepted"} {
        return [list accepted [dict get [lindex $result 1] $name]]
    }
    return $result
}

set usage {usage: habsize mc CELL ?-runs N? ?-seed S? ?-sample K? ?-extracted? ?-corners {...}? ?-benches {...}? ?-j N? ?-out FOLDER?}

# options
test mc-options-defaults {40 runs from seed 0, every corner, the benches of sampled rows} -body {
    ::habsize::mc::options ppn10t
} -result {cell ppn10t runs 40 seed 0 sample {} extracted 0 corners all benches sampled j {} out {}}

test mc-options-runs-limit {-runs 1 fails, -runs 2 passes} -body {
    list [option runs {-runs 1}] [option runs {-runs 2}]
} -result {{{HABSIZE MC} {-runs 1 is not a whole number of at least 2}} {accepted 2}}

test mc-options-runs-garbled {-runs that are not whole numbers} -body {
    lmap text {0 -2 2.0 2e1 x {} { 2} +2} {lindex [option runs [list -runs $text]] 1}
} -result {{-runs 0 is not a whole number of at least 2} {-runs -2 is not a whole number of at least 2} {-runs 2.0 is not a whole number of at least 2} {-runs 2e1 is not a whole number of at least 2} {-runs x is not a whole number of at least 2} {-runs  is not a whole number of at least 2} {-runs  2 is not a whole number of at least 2} {-runs +2 is not a whole number of at least 2}}

test mc-options-runs-decimal {a leading zero is not octal} -body {
    list [option runs {-runs 010}] [option runs {-runs 08}]
} -result {{accepted 10} {accepted 8}}

test mc-options-seed-limit {-seed -1 fails, 0 passes} -body {
    list [option seed {-seed -1}] [option seed {-seed 0}] [option seed {-seed 11}]
} -result {{{HABSIZE MC} {-seed -1 is not a whole number of at least 0}} {accepted 0} {accepted 11}}

test mc-options-seed-garbled {a seed that is not whole} -body {
    list [option seed {-seed 1.5}] [option seed {-seed one}]
} -result {{{HABSIZE MC} {-seed 1.5 is not a whole number of at least 0}} {{HABSIZE MC} {-seed one is not a whole number of at least 0}}}

test mc-options-sample-limit {-sample K below -runs: 1 of 2 passes, 2 of 2 fails} -body {
    list [option sample {-runs 2 -sample 1}] [option sample {-runs 2 -sample 2}]
} -result {{accepted 1} {{HABSIZE MC} {-sample 2 is past the last sample of -runs 2, which count from 0}}}

test mc-options-sample-default-runs {against the default 40 runs: 39 passes, 40 fails} -body {
    list [option sample {-sample 39}] [option sample {-sample 40}]
} -result {{accepted 39} {{HABSIZE MC} {-sample 40 is past the last sample of -runs 40, which count from 0}}}

test mc-options-sample-order {-sample ahead of -runs} -body {
    list [option sample {-sample 2 -runs 3}] [option sample {-sample 3 -runs 3}]
} -result {{accepted 2} {{HABSIZE MC} {-sample 3 is past the last sample of -runs 3, which count from 0}}}

test mc-options-sample-garbled {a negative sample and a word} -body {
    list [option sample {-sample -1}] [option sample {-sample first}]
} -result {{{HABSIZE MC} {-sample -1 is not a whole number of at least 0}} {{HABSIZE MC} {-sample first is not a whole number of at least 0}}}

test mc-options-unknown {an unknown option, and a missing value} -body {
    list [failure {::habsize::mc::options {ppn10t -vary {wpg 0.42:0.5:0.005}}}] [failure {::habsize::mc::options {ppn10t -runs}}]
} -result [list [list {HABSIZE MC} "Illegal option \"-vary\"; $usage"] [list {HABSIZE MC} "Option \"runs\" requires an argument; $usage"]]

test mc-options-stray {a stray word after the options} -body {
    failure {::habsize::mc::options {ppn10t -runs 2 40}}
} -result [list {HABSIZE MC} "unexpected 40; $usage"]

test mc-options-no-cell {no cell, or an option first} -body {
    list [failure {::habsize::mc::options {}}] [failure {::habsize::mc::options {-runs 2}}]
} -result [list [list {HABSIZE MC} $usage] [list {HABSIZE MC} $usage]]

test mc-options-flags {-extracted, and corners a shell split} -body {
    ::habsize::mc::options [list ppn10t -extracted -corners "\{tt" "ss\}" -benches write_trip -j 2 -out runs]
} -result {cell ppn10t runs 40 seed 0 sample {} extracted 1 corners {tt ss} benches write_trip j 2 out runs}

# The command runs on a copy of the project with its views, so the run
# folders under build/runs/mc and the model cache are the copy's own.
set project [file join $scratch project]
file mkdir [file join $project build]
foreach part {bin habsize signoff sizes xschem layout Makefile} {
    file copy [file join $root $part] [file join $project $part]
}
foreach part {netlist layout benches} {
    if {[file exists [file join $root build $part]]} {
        file copy [file join $root build $part] [file join $project build $part]
    }
}
set cache [file join $scratch cache]

# exit status, last line of output, files written to -out, the output, the
# -out folder and the process id, which names the run folder mc.PID
proc mc {standin args} {
    global env project cache scratch cases
    set out [file join $scratch out[incr ::outs]]
    file mkdir $out
    set saved [array get env]
    set env(PATH) [file join $cases $standin]:$env(PATH)
    set env(XDG_CACHE_HOME) $cache
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    try {
        set channel [open |[list [info nameofexecutable] [file join $project bin habsize] mc ppn10t {*}$args -out $out 2>@1] r]
        set child [pid $channel]
        set output [string trimright [read $channel]]
        set status [catch {close $channel} message options]
        if {$status} {
            set status [lindex [dict get $options -errorcode] end]
        }
    } finally {
        array unset env *
        array set env $saved
    }
    set output [string map [list $project/ {} $out/ {} $scratch/ {} mc.$child/ mc.PID/] $output]
    set written [lsort [glob -nocomplain -tails -directory $out *]]
    return [list $status [lindex [split $output \n] end] $written $output $out $child]
}

test mc-cli-measure-failed {a failed measure fails the command, names the run, writes no table} -body {
    lassign [mc measure_failed -runs 2 -corners tt -benches write_trip -j 1] status message written output out child
    list $status $message $written [file exists [file join $project build runs mc.$child tt_seed_1 write_trip run.log]]
} -result {1 {habsize mc: build/runs/mc.PID/tt_seed_1/write_trip: measure vtrip failed} {} 1}

test mc-cli-figure-failed {a figure marked failed} -body {
    lrange [mc figure_failed -runs 2 -corners tt -benches write_trip -j 1] 0 2
} -result {1 {habsize mc: build/runs/mc.PID/tt_seed_1/write_trip: vtrip = failed} {}}

test mc-cli-error {ngspice exits 1 after an Error: line} -body {
    lrange [mc error -runs 2 -corners tt -benches write_trip -j 1] 0 2
} -result {1 {habsize mc: build/runs/mc.PID/tt_seed_1/write_trip: Error: stand-in ngspice} {}}

test mc-cli-exit-only {ngspice exits non-zero after good figures} -body {
    lrange [mc exit_only -runs 2 -corners tt -benches write_trip -j 1] 0 2
} -result {1 {habsize mc: build/runs/mc.PID/tt_seed_1/write_trip: run failed, exit code 1} {}}

test mc-cli-late-failure {the second sample fails after the first is read} -body {
    lrange [mc late_failure -runs 2 -corners tt -benches write_trip -j 1] 0 2
} -result {1 {habsize mc: build/runs/mc.PID/tt_seed_2/write_trip: measure vtrip failed} {}}

test mc-cli-runs-one {-runs 1 stops before any run} -body {
    file delete -force [file join $project build runs]
    list {*}[lrange [mc good -runs 1 -corners tt -benches write_trip] 0 2] [file exists [file join $project build runs]]
} -result {1 {habsize mc: -runs 1 is not a whole number of at least 2} {} 0}

test mc-cli-unknown-corner {a corner the configuration lacks} -body {
    lrange [mc good -runs 2 -corners xx -benches write_trip] 0 2
} -result {1 {habsize mc: unknown corner xx; corners: tt, ss, ff, sf, fs} {}}

test mc-cli-blank-corners {-corners of blanks names no corner} -body {
    lrange [mc good -runs 2 -corners " " -benches write_trip] 0 2
} -result {1 {habsize mc: -corners names no corner; corners: tt, ss, ff, sf, fs} {}}

# the size columns of each row as the word "sizes", where they are those of the size file
proc sized {table} {
    lassign $table header rows
    set file [file join $::project sizes ppn10t.param]
    set read [::habsize::sizes::read $file ppn10t]
    set sizes [lmap name [::habsize::sizes::params ppn10t] {::habsize::sizes::decimal [dict get $read $name]}]
    set count [llength $sizes]
    set out {}
    foreach row $rows {
        if {[lrange $row 3 [expr {2 + $count}]] eq $sizes} {
            set row [lreplace $row 3 [expr {2 + $count}] sizes]
        }
        lappend out $row
    }
    return [list $header $out]
}

# 611.5 and 612.5: mean 612, sigma sqrt(0.5) = 0.7071068, 612 -/+ 2.1213203
test mc-cli-good {two samples at two corners: table, summary, run folder kept as mc} -body {
    lassign [mc good -runs 2 -corners "\{tt" "ss\}" -benches write_trip -j 1] status message written output out child
    set table [sized [::habsize::table::read [file join $out mc-1.csv]]]
    set summary [lsearch -all -inline [split $output \n] {| write_trip.vtrip |*}]
    set runs [file join $project build runs]
    list $status $message $written [file exists [file join $runs mc ss_seed_2 write_trip run.log]] \
        [file exists [file join $runs mc.$child]] $table $summary
} -result {0 {habsize mc: wrote mc-1.csv and mc-1.md} {mc-1.csv mc-1.md} 1 0 {{sample seed corner wpd lpd wpu lpu wpx lpx wpg lpg wra lra wrd lrd write_trip.vtrip write_trip.vtrip_0v9} {{0 1 tt sizes 611.5 401} {1 2 tt sizes 612.5 402} {0 1 ss sizes 611.5 401} {1 2 ss sizes 612.5 402}}} {{| write_trip.vtrip | tt | 2 | 612.0000 | 0.7071 | 609.8787 | 614.1213 | no bound |} {| write_trip.vtrip | ss | 2 | 612.0000 | 0.7071 | 609.8787 | 614.1213 | no bound |}}}

test mc-cli-seed {seed 11 runs at 110001 and 110002} -body {
    lassign [mc good -runs 2 -seed 11 -corners tt -benches write_trip -j 1] status message written output out
    list $status [lindex [sized [::habsize::table::read [file join $out mc-1.csv]]] 1]
} -result {0 {{0 110001 tt sizes 110611.5 110401} {1 110002 tt sizes 110612.5 110402}}}

test mc-cli-sample {one sample alone prints its figures and writes no table} -body {
    lassign [mc good -runs 2 -sample 1 -corners tt -benches write_trip -j 1] status message written output
    list $status [lrange [split $output \n] end-1 end] $written
} -result {0 {{tt sample 1 write_trip.vtrip = 612.5} {tt sample 1 write_trip.vtrip_0v9 = 402}} {}}

file delete -force $scratch

# seeds of 32 bits and a count of samples
test mc-options-seed-bits {the last seed 2147483647 passes, one past fails} -body {
    list [option seed {-seed 214748 -runs 3647}] [option seed {-seed 214748 -runs 3648}]
} -result {{accepted 214748} {{HABSIZE MC} {-seed 214748 gives seeds past 2147483647}}}

test mc-options-runs-most {10000 samples pass, 10001 fail} -body {
    list [option runs {-runs 10000}] [option runs {-runs 10001}]
} -result {{accepted 10000} {{HABSIZE MC} {-runs 10001 is more than 10000 samples a corner}}}

cleanupTests
