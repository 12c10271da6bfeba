# bench runs: figures of a run folder, seeds, split words, names asked for

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root habsize]
package require habsize::run
set cases [file join $root tests cases run]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] [string map [list $::cases/ {}] $message]]
}

# a case folder as a run folder; .log is ignored by git, so cases keep .out
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] habsize-run-[pid]]
file delete -force $scratch
proc laid {name {as {}}} {
    set folder [file join $::scratch [expr {$as eq {} ? $name : $as}]]
    file mkdir $folder
    foreach file [glob -nocomplain -directory [file join $::cases $name] *.out] {
        file copy $file [file join $folder [file rootname [file tail $file]].log]
    }
    return $folder
}

proc figures {name} {
    set folder [laid $name]
    set result [failure [list ::habsize::run::figures $folder]]
    string map [list $::scratch/ {}] $result
}

# figures of a run folder
test run-figures-good {run.log and post.log, names in lower case} -body {
    ::habsize::run::figures [laid good]
} -result {vtrip 612.3456 vtrip_0v9 401.0 hsnm 471.03 wsnm_at_rail 0.0}

test run-figures-measure-failed {a measure that found no crossing} -body {
    figures measure_failed
} -result {{HABSIZE RUN} {measure_failed: measure vtrip failed}}

test run-figures-measure-error {the error: measure form} -body {
    figures measure_error
} -result {{HABSIZE RUN} {measure_error: measure vtrip_0v9 failed}}

test run-figures-error {an Error: line, figures printed after it} -body {
    figures error
} -result {{HABSIZE RUN} {error: Error: unknown subckt: xdut wl rwl wbl wblb rbl vdd vss q qb xl ppn10t}}

test run-figures-timestep {a transient that gave up} -body {
    figures timestep
} -result {{HABSIZE RUN} {timestep: doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node "q"}}

test run-figures-failed {a figure the bench marked failed} -body {
    figures figure_failed
} -result {{HABSIZE RUN} {figure_failed: vtrip = failed}}

test run-figures-may-fail {a measure that the bench lets fail, and one that it does not} -body {
    set folder [laid measure_failed may_fail]
    list [::habsize::run::figures $folder vtrip] \
        [string map [list $::scratch/ {}] [failure [list ::habsize::run::figures $folder vtrip_0v9]]]
} -result {{vtrip_0v9 401.0} {{HABSIZE RUN} {may_fail: measure vtrip failed}}}

test run-figures-failed-kept {a figure marked failed is kept only when asked} -body {
    set folder [laid figure_failed failed_kept]
    list [::habsize::run::figures $folder {} keep] \
        [string map [list $::scratch/ {}] [failure [list ::habsize::run::figures $folder {} fail]]]
} -result {{vtrip failed vtrip_0v9 401.0} {{HABSIZE RUN} {failed_kept: vtrip = failed}}}

test run-figures-failed-twice {a figure printed as failed and as a number, in both orders} -body {
    set folder [laid figure_failed failed_twice]
    set run [file join $folder run.log]
    set text [read [set channel [open $run]]][close $channel]
    foreach {name body} [list first "vtrip = 0.5\n$text" last "${text}vtrip = 0.5\n"] {
        set channel [open $run w]
        puts -nonewline $channel $body
        close $channel
        lappend found [lindex [failure [list ::habsize::run::figures $folder {} keep]] 1]
    }
    string map [list $::scratch/ {}] $found
} -result {{failed_twice: vtrip printed twice, as 0.5 and failed} {failed_twice: vtrip printed twice, as failed and 0.5}}

test run-figures-post-failed {a figure that the post script marked failed} -body {
    figures post_failed
} -result {{HABSIZE RUN} {post_failed: wsnm = failed}}

test run-figures-unreadable {an exponent without digits} -body {
    figures unreadable
} -result {{HABSIZE RUN} {unreadable: unreadable figure line: hsnm = 4.5e}}

test run-figures-unit {a unit after the number} -body {
    figures unit
} -result {{HABSIZE RUN} {unit: unreadable figure line: hsnm = 450 mV}}

test run-figures-none {a log without a figure} -body {
    figures no_figure
} -result {{HABSIZE RUN} {no_figure: the run printed no figure}}

test run-figures-no-log {a post.log without its run.log} -body {
    figures no_run_log
} -result {{HABSIZE RUN} {no_run_log/run.log: cannot read}}

test run-figures-no-folder {a folder that does not exist} -body {
    figures nosuch
} -result {{HABSIZE RUN} {nosuch/run.log: cannot read}}

# seeds
test run-seed {sample k of seed S is S*10000+k+1} -body {
    list [::habsize::run::seed 11 0] [::habsize::run::seed 0 39] [::habsize::run::seed 0 0] [::habsize::run::seed 3 9999]
} -result {110001 40 1 40000}

# words of a list that a shell split
test run-rejoin-balanced {a list split in two, and in three} -body {
    list [::habsize::run::rejoin [list ppn10t -corners "\{tt" "ss\}" -j 2]] \
        [::habsize::run::rejoin [list -vary "\{wpg" 0.42:0.5:0.005 lpg "0.35:0.4:0.05\}"]]
} -result {{ppn10t -corners {tt ss} -j 2} {-vary {wpg 0.42:0.5:0.005 lpg 0.35:0.4:0.05}}}

test run-rejoin-whole {braced single words, an empty pair and plain words} -body {
    ::habsize::run::rejoin [list -corners "\{tt\}" -benches "\{\}" -out "a b" -runs 2]
} -result {-corners tt -benches {} -out {a b} -runs 2}

test run-rejoin-unbalanced {a brace that is never closed} -body {
    list [failure {::habsize::run::rejoin [list -corners "\{tt" ss -runs 2]}] \
        [failure {::habsize::run::rejoin [list -corners "\{tt"]}]
} -result [list [list {HABSIZE RUN} "unbalanced braces in \{tt ss -runs 2"] [list {HABSIZE RUN} "unbalanced braces in \{tt"]]

# corners and benches asked for
test run-project-all {every corner and every bench of the bitcell} -body {
    lrange [::habsize::run::project $root ppn10t all all] 1 2
} -result {{tt ss ff sf fs} {snm leak write_trip node_x}}

test run-project-sampled {every corner and the benches of the sampled rows} -body {
    lrange [::habsize::run::project $root ppn10t all sampled] 1 2
} -result {{tt ss ff sf fs} snm}

test run-project-sampled-none {a cell whose rows are all nominal, and one without rows} -body {
    list [failure {::habsize::run::project [file join $cases project] cellx all sampled}] \
        [failure {::habsize::run::project [file join $cases project] celly all sampled}]
} -result {{{HABSIZE RUN} {no row of cellx is judged over samples; -benches names its benches: trip, hand}} {{HABSIZE RUN} {no bench to run for celly}}}

test run-project-some {corners in the order asked} -body {
    lrange [::habsize::run::project $root ppn10t {ss tt} write_trip] 1 2
} -result {{ss tt} write_trip}

test run-project-bad-corners {an unknown corner, none, and one twice} -body {
    lmap corners {xx {} {tt tt}} {failure {::habsize::run::project $root ppn10t $corners all}}
} -result {{{HABSIZE RUN} {unknown corner xx; corners: tt, ss, ff, sf, fs}} {{HABSIZE RUN} {-corners names no corner; corners: tt, ss, ff, sf, fs}} {{HABSIZE RUN} {-corners names a corner twice}}}

test run-project-blank {a list of blanks names no corner and no bench} -body {
    list [failure {lrange [::habsize::run::project $root ppn10t " " all] 1 2}] \
        [failure {lrange [::habsize::run::project $root ppn10t tt " "] 1 2}]
} -result {{{HABSIZE RUN} {-corners names no corner; corners: tt, ss, ff, sf, fs}} {{HABSIZE RUN} {no bench to run for ppn10t}}}

test run-project-bad-benches {a bench of no bitcell row, and none} -body {
    list [failure {::habsize::run::project $root ppn10t tt snm_open}] [failure {::habsize::run::project $root ppn10t tt {}}]
} -result {{{HABSIZE RUN} {unknown bench snm_open of ppn10t; benches: snm, leak, write_trip, node_x}} {{HABSIZE RUN} {no bench to run for ppn10t}}}

test run-project-command-bench {a bench with only a command} -body {
    list [failure {::habsize::run::project [file join $cases project] cellx all all}] \
        [lrange [::habsize::run::project [file join $cases project] cellx all trip] 1 2]
} -result {{{HABSIZE RUN} {bench hand has no deck, only a command, which habsize does not run}} {tt trip}}

test run-project-no-rows {a cell without rows, and a cell without a configuration} -body {
    list [failure {::habsize::run::project [file join $cases project] celly all all}] \
        [failure {::habsize::run::project [file join $cases project] cellz all all}]
} -result {{{HABSIZE RUN} {no bench to run for celly}} {{HABSIZE RUN} {unknown cell cellz: no signoff/cellz.toml}}}

# figure columns
test run-columns {bench by bench, in the order of the first run} -body {
    ::habsize::run::columns {snm write_trip} {
        {bench snm folder a figures {hsnm 1 rsnm 2}}
        {bench write_trip folder b figures {vtrip 3}}
        {bench snm folder c figures {rsnm 1 hsnm 2}}
    }
} -result {snm.hsnm snm.rsnm write_trip.vtrip}

test run-columns-differ {two runs of one bench with other figures} -body {
    failure {::habsize::run::columns write_trip {
        {bench write_trip folder a figures {vtrip 1}}
        {bench write_trip folder b figures {vtrip 1 vtrip_0v9 2}}
    }}
} -result {{HABSIZE RUN} {b printed figures {vtrip vtrip_0v9}, a printed {vtrip}}}

# a figure printed twice
test run-figures-twice {the same value twice passes, another value fails} -body {
    list [figures twice_same] [figures twice_differ]
} -result {{accepted {hsnm 471.03}} {{HABSIZE RUN} {twice_differ: hsnm printed twice, as 471.03 and 470.98}}}

file delete -force $scratch
cleanupTests
