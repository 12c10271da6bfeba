# habsize pick: the choice on small sweeps, and its refusals

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root habsize]
package require habsize::pick
set cases [file join $root tests cases pick]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] habsize-pick-[pid]]
file delete -force $scratch
file mkdir $scratch

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] [string map [list $::scratch/ {}] $message]]
}

# exit status, the output with folders cut, the files written
proc pick {case args} {
    global root cases scratch
    set out [file join $scratch out[incr ::outs]]
    file mkdir $out
    set status [catch {exec [info nameofexecutable] [file join $root bin habsize] pick ppn10t \
        {*}$args -from [file join $cases $case] -out $out 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    set output [string map [list $out/ {} [file join $cases $case]/ {} [file join $cases $case] CASE] $output]
    return [list $status $output [lsort [glob -nocomplain -tails -directory $out *]] $out]
}

# the chosen point, from the first output line
proc chosen {case args} {
    lassign [pick $case {*}$args] status output written
    if {$status || ![regexp {^habsize pick: point ([0-9]+) of sweep-1.csv, \S+ ([-0-9.]+)} $output -> point score]} {
        return [list $status $output]
    }
    return [list $point $score]
}

# the sizes written, as name=value words
proc written {out} {
    set sizes [::habsize::sizes::read [file join $out ppn10t.param] ppn10t]
    lmap name [::habsize::sizes::params ppn10t] {list $name=[::habsize::sizes::decimal [dict get $sizes $name]]}
}

# options
test pick-options {defaults, and every option} -body {
    list [::habsize::pick::options {ppn10t -goal rsnm_3s}] \
        [::habsize::pick::options {ppn10t -goal area -max-area 25 -from a -out b}]
} -result {{cell ppn10t goal rsnm_3s max-area {} from {} out {}} {cell ppn10t goal area max-area 25.0 from a out b}}

test pick-options-refused {no goal, a bad bound, an option twice, a stray word} -body {
    lmap arguments {
        {ppn10t}
        {ppn10t -goal rsnm_3s -max-area 0}
        {ppn10t -goal rsnm_3s -max-area -1}
        {ppn10t -goal rsnm_3s -max-area 25um}
        {ppn10t -goal rsnm_3s -goal hsnm_3s}
        {ppn10t -goal rsnm_3s 25}
        {-goal rsnm_3s}
    } {lindex [failure [list ::habsize::pick::options $arguments]] 1}
} -result [list \
    "-goal is missing; usage: habsize pick CELL -goal GOAL ?-max-area UM2? ?-from FOLDER? ?-out FOLDER?" \
    "-max-area 0 is not a positive number of um2" \
    "-max-area -1 is not a positive number of um2" \
    "-max-area 25um is not a positive number of um2" \
    "-goal given twice" \
    "unexpected 25; usage: habsize pick CELL -goal GOAL ?-max-area UM2? ?-from FOLDER? ?-out FOLDER?" \
    "usage: habsize pick CELL -goal GOAL ?-max-area UM2? ?-from FOLDER? ?-out FOLDER?"]

# area: point 1 at 25.01 um2 misses the area row, point 2 at 22.01 passes it
test pick-area-row {the best point just past the area row, so the next wins} -body {
    chosen area -goal rsnm_3s
} -result {2 390.00}

test pick-area-bound {-max-area 22: 22.01 is out, 22.00 is in} -body {
    chosen area -goal rsnm_3s -max-area 22
} -result {3 380.00}

test pick-area-bound-wide {-max-area 30 does not lift the area row} -body {
    chosen area -goal rsnm_3s -max-area 30
} -result {2 390.00}

test pick-goal-area {-goal area: the smallest point with every row met} -body {
    chosen area -goal area
} -result {4 18.90}

test pick-writes {the sizes of the chosen point and the record, named in the size file} -body {
    lassign [pick area -goal rsnm_3s -max-area 22] status output files out
    set text [read [set channel [open [file join $out ppn10t.param]]]][close $channel]
    set text [string map [list [file join $cases area] CASE $out OUT] $text]
    list $status $files [written $out] [lrange [split $text \n] 0 1]
} -result {0 {pick-1.txt ppn10t.param} {wpd=0.42 lpd=0.35 wpu=0.42 lpu=0.35 wpx=0.84 lpx=0.35 wpg=0.42 lpg=0.35 wra=0.525 lra=0.15 wrd=0.42 lrd=0.15} {{* PPN10T sizes in um, written by habsize pick ppn10t -goal rsnm_3s -max-area 22 -from CASE -out OUT} {* chosen from sweep-1.csv and mc mc-1.csv, record pick-1.txt}}}

test pick-record {the ranking, and why the winner won} -body {
    lassign [pick area -goal rsnm_3s -max-area 22] status output files out
    set text [read [set channel [open [file join $out pick-1.txt]]]][close $channel]
    set lines [split $text \n]
    list [lsearch -all -inline -glob $lines {| [0-9]*}] [lsearch -all -inline -glob $lines {- *}] \
        [lsearch -all -inline -glob $lines {Not judged*}]
} -result {{{| 1 | 1 | wra=0.84 | 25.01 | 400.00 (tt) | hsnm, rsnm, wsnm, wsnm_nominal | misses area (25.01); area 25.01 um2 over -max-area 22.00 |  |} {| 2 | 2 | wra=0.63 | 22.01 | 390.00 (tt) | hsnm, rsnm, wsnm, area, wsnm_nominal | area 22.01 um2 over -max-area 22.00 |  |} {| 3 | 3 | wra=0.525 | 22.00 | 380.00 (tt) | hsnm, rsnm, wsnm, area, wsnm_nominal |  | yes |} {| 4 | 4 | wra=0.42 | 18.90 | 370.00 (tt) | hsnm, rsnm, wsnm, area, wsnm_nominal |  |  |}} {{- point 1 scores better (400.00) but misses area (25.01), area 25.01 um2 over -max-area 22.00.} {- point 2 scores better (390.00) but area 22.01 um2 over -max-area 22.00.} {- the next point within bounds, 4, scores 370.00, 10.00 worse.}} {{Not judged by the pick: read_delay, which judges ppn10t_col16, which the sweep does not simulate.} {Not judged by the pick: rbl_droop, which judges ppn10t_col16, which the sweep does not simulate.} {Not judged by the pick: pattern, which judges ppn10t_array8x8, which the sweep does not simulate.} {Not judged by the pick: read_delay_nominal, which judges ppn10t_col16, which the sweep does not simulate.} {Not judged by the pick: sense_read0, which judges ppn10t_col16p, which the sweep does not simulate.} {Not judged by the pick: sense_margin1, which judges ppn10t_col16p, which the sweep does not simulate.} {Not judged by the pick: precharge_residue, which judges ppn10t_col16p, which the sweep does not simulate.} {Not judged by the pick: write_time, which judges ppn10t_col16p, which the sweep does not simulate.} {Not judged by the pick: write_time_nominal, which judges ppn10t_col16p, which the sweep does not simulate.} {Not judged by the pick: pattern16, which judges ppn10t_array16, which the sweep does not simulate.} {Not judged by the pick: rbl_droop_sf, which judges ppn10t_col16, which the sweep does not simulate.}}}

test pick-not-judged-printed {rows of other cells named in the output} -body {
    lassign [pick area -goal rsnm_3s] status output
    lsearch -all -inline [split $output \n] {*not judged*}
} -result {{habsize pick: read_delay not judged by the pick, it judges ppn10t_col16, which the sweep does not simulate} {habsize pick: rbl_droop not judged by the pick, it judges ppn10t_col16, which the sweep does not simulate} {habsize pick: pattern not judged by the pick, it judges ppn10t_array8x8, which the sweep does not simulate} {habsize pick: read_delay_nominal not judged by the pick, it judges ppn10t_col16, which the sweep does not simulate} {habsize pick: sense_read0 not judged by the pick, it judges ppn10t_col16p, which the sweep does not simulate} {habsize pick: sense_margin1 not judged by the pick, it judges ppn10t_col16p, which the sweep does not simulate} {habsize pick: precharge_residue not judged by the pick, it judges ppn10t_col16p, which the sweep does not simulate} {habsize pick: write_time not judged by the pick, it judges ppn10t_col16p, which the sweep does not simulate} {habsize pick: write_time_nominal not judged by the pick, it judges ppn10t_col16p, which the sweep does not simulate} {habsize pick: pattern16 not judged by the pick, it judges ppn10t_array16, which the sweep does not simulate} {habsize pick: rbl_droop_sf not judged by the pick, it judges ppn10t_col16, which the sweep does not simulate}}

# one corner: point 1's wsnm at sf is 179.9 nominal, 149.9 at mean-3σ
test pick-one-corner {a point that misses wsnm at sf only loses} -body {
    lassign [pick one_corner -goal rsnm_3s] status output files out
    set text [read [set channel [open [file join $out pick-1.txt]]]][close $channel]
    list [chosen one_corner -goal rsnm_3s] [lsearch -inline [split $text \n] {| 1 | 1 |*}]
} -result {{2 390.00} {| 1 | 1 | wra=0.84 | 20.00 | 400.00 (tt) | hsnm, rsnm, area, wsnm_nominal | misses wsnm (149.90 at sf) |  |}}

test pick-at-limit {wsnm at sf exactly 150.0 at mean-3σ is met} -body {
    chosen at_limit -goal rsnm_3s
} -result {1 400.00}

# goals 0.1 mV apart, the worst at fs for one point and at tt for the other
test pick-order-a {point 2 higher by 0.1 mV} -body {
    chosen order_a -goal rsnm_3s
} -result {2 370.10}

test pick-order-b {point 1 higher by 0.1 mV} -body {
    chosen order_b -goal rsnm_3s
} -result {1 370.10}

test pick-worst-corner {the worst corner of each point, last and first in corner order} -body {
    lassign [pick order_a -goal rsnm_3s] status output files out
    set text [read [set channel [open [file join $out pick-1.txt]]]][close $channel]
    lmap line [lsearch -all -inline -glob [split $text \n] {| [12] | *}] {lindex [split $line |] 5}
} -result {{ 370.10 (tt) } { 370.00 (fs) }}

test pick-tie {equal goals: the smaller area wins, then the lower point} -body {
    lassign [pick tie -goal rsnm_3s] status output files out
    set text [read [set channel [open [file join $out pick-1.txt]]]][close $channel]
    list [chosen tie -goal rsnm_3s] [lsearch -all -inline -glob [split $text \n] {- *}]
} -result {{2 370.00} {{- point 3 scores the same at the same area, and the lower point number is taken.}}}

# equal worst figures at ss and sf: the first of the row's corners is named,
# whichever order the sweep's rows are in
proc corner_tie {case} {
    lassign [pick $case -goal rsnm_3s] status output files out
    set text [read [set channel [open [file join $out pick-1.txt]]]][close $channel]
    set lines [split $text \n]
    list $status [lmap line [lsearch -all -inline -glob $lines {| [12] | *}] {
        list [string trim [lindex [split $line |] 5]] [string trim [lindex [split $line |] 7]]
    }] [lsearch -all -inline -regexp $lines {^\| \S*snm\S* \| [0-9.]+ \|}]
}

foreach case {corner_tie corner_tie_reversed} {
    test pick-$case {a worst figure equal at ss and sf names ss} -body {
        corner_tie $case
    } -result {0 {{{370.00 (ss)} {misses wsnm (149.90 at ss)}} {{360.00 (ss)} {}}} {{| hsnm | 360.00 | ss | met |} {| rsnm | 360.00 | ss | met |} {| wsnm | 170.00 | ss | met |} {| wsnm_nominal | 200.00 | ss | met |}}}
}

# Pelgrom: point 1 has PD twice as wide, sigma 9.1287093, 400 - 27.386128
test pick-pelgrom {sigma scaled to a wider PD, against the hand figure} -body {
    lassign [pick pelgrom -goal rsnm_3s] status output files out
    set text [read [set channel [open [file join $out pick-1.txt]]]][close $channel]
    list [chosen pelgrom -goal rsnm_3s] [::habsize::pick::scale ppn10t snm.rsnm \
        {wpd 0.42 lpd 0.35 wpu 0.42 lpu 0.35 wpx 0.84 lpx 0.35 wpg 0.42 lpg 0.35} \
        {wpd 0.84 lpd 0.35 wpu 0.42 lpu 0.35 wpx 0.84 lpx 0.35 wpg 0.42 lpg 0.35}]
} -result {{1 372.61} 0.9128709291752769}

test pick-pelgrom-devices {wsnm counts PG, rsnm does not; a longer device counts like a wider one} -body {
    set base {wpd 0.42 lpd 0.35 wpu 0.42 lpu 0.35 wpx 0.84 lpx 0.35 wpg 0.42 lpg 0.35}
    set wide_pg [dict replace $base wpg 0.84]
    set long_pg [dict replace $base lpg 0.70]
    lmap {column to} [list snm.rsnm $wide_pg snm.wsnm $wide_pg snm.wsnm $long_pg] {
        format %.6f [::habsize::pick::scale ppn10t $column $base $to]
    }
} -result {1.000000 0.935414 0.935414}

test pick-pelgrom-unknown {a figure of no known devices} -body {
    failure {::habsize::pick::scale ppn10t read.tread {} {}}
} -result {{HABSIZE PICK} {no devices are known to set read.tread, so its sigma cannot be scaled}}

# own samples: sigma 20 and 5; the mc folder has none
test pick-own-samples {mean-3σ from the sweep's own samples} -body {
    chosen samples -goal rsnm_3s
} -result {2 385.00}

test pick-not-drawn {a point not drawn is neither ranked nor chosen} -body {
    lassign [pick not_drawn -goal rsnm_3s] status output files out
    set text [read [set channel [open [file join $out pick-1.txt]]]][close $channel]
    list [chosen not_drawn -goal rsnm_3s] [lsearch -all -inline -glob [split $text \n] {| [0-9]*}] \
        [lsearch -inline [split $text \n] {Only points*}]
} -result {{2 370.00} {{| 1 | 2 | wra=0.42 | 20.00 | 370.00 (tt) | hsnm, rsnm, wsnm, area, wsnm_nominal |  | yes |}} {Only points clean by signoff's drc, which the sweep ran on each drawing, are ranked: 1 of 1 drawn points (2 in the sweep).}}

# drc: the best point not clean, first and second in the table
test pick-not-clean-first {point 1 scores 430 but is not clean, point 2 at 420 wins} -body {
    lassign [pick not_clean_a -goal rsnm_3s] status output files out
    set text [read [set channel [open [file join $out pick-1.txt]]]][close $channel]
    list [chosen not_clean_a -goal rsnm_3s] [lsearch -all -inline -glob [split $text \n] {| [0-9]*}] \
        [lsearch -all -inline -regexp [split $text \n] {^(Only|Not clean|The best)}]
} -result {{2 390.00} {{| 1 | 2 | wra=0.42 | 20.00 | 390.00 (tt) | hsnm, rsnm, wsnm, area, wsnm_nominal |  | yes |}} {{Only points clean by signoff's drc, which the sweep ran on each drawing, are ranked: 1 of 2 drawn points (2 in the sweep).} {Not clean, breaking li.5: 1 point, 1.} {The best 1 of 1 clean points by rsnm_3s, worst corner in parentheses.}}}

test pick-not-clean-second {point 2 scores 430 but is not clean, point 1 at 420 wins} -body {
    lassign [pick not_clean_b -goal rsnm_3s] status output files out
    set text [read [set channel [open [file join $out pick-1.txt]]]][close $channel]
    list [chosen not_clean_b -goal rsnm_3s] [lsearch -inline -glob [split $text \n] {Not clean*}]
} -result {{1 390.00} {Not clean, breaking li.5, met1.2: 1 point, 2.}}

test pick-not-clean-area {-goal area: the smallest point is not clean, so the next} -body {
    chosen not_clean_a -goal area
} -result {2 20.00}

# refusals: nothing written
test pick-none-in-bounds {every point over the bound} -body {
    lrange [pick area -goal rsnm_3s -max-area 15] 0 2
} -result {1 {habsize pick: no point of sweep-1.csv clean by drc meets every judged row within -max-area 15.00 um2 (4 of 4 points clean); the best for rsnm_3s, point 1, misses area (25.01), area 25.01 um2 over -max-area 15.00} {}}

test pick-unknown-goal {a goal of no figure, an unbounded figure, no _3s} -body {
    lmap goal {snr_3s rsnm area_3s} {lindex [pick area -goal $goal] 1}
} -result {{habsize pick: unknown goal snr_3s; goals of sweep-1.csv: area, hsnm_3s, rsnm_3s, wsnm_3s} {habsize pick: unknown goal rsnm; goals of sweep-1.csv: area, hsnm_3s, rsnm_3s, wsnm_3s} {habsize pick: unknown goal area_3s; goals of sweep-1.csv: area, hsnm_3s, rsnm_3s, wsnm_3s}}

test pick-goal-unbounded {a goal whose figure no row bounds from below} -body {
    lrange [pick unbounded -goal wsnm_at_rail_3s] 0 2
} -result {1 {habsize pick: goal wsnm_at_rail_3s: no row bounds snm.wsnm_at_rail from below, so mean-3σ does not rank it; goals: area, hsnm_3s, rsnm_3s, wsnm_3s} {}}

test pick-ranking-ten {twelve points, ten ranked, the best first} -body {
    lassign [pick twelve -goal rsnm_3s] status output files out
    set text [read [set channel [open [file join $out pick-1.txt]]]][close $channel]
    set rows [lsearch -all -inline -glob [split $text \n] {| [0-9]*}]
    list [llength $rows] [lindex [split [lindex $rows 0] |] 2] [lindex [split [lindex $rows end] |] 2] \
        [lsearch -inline [split $text \n] {The best*}]
} -result {10 { 12 } { 3 } {The best 10 of 12 clean points by rsnm_3s, worst corner in parentheses.}}

test pick-sweep-missing {no sweep in the folder} -body {
    lrange [pick no_sweep -goal rsnm_3s] 0 2
} -result {1 {habsize pick: no sweep-N.csv in CASE} {}}

test pick-sweep-empty {an empty sweep} -body {
    lrange [pick empty -goal rsnm_3s] 0 2
} -result {1 {habsize pick: sweep-1.csv: empty} {}}

test pick-sweep-cut-short {a sweep cut short} -body {
    lrange [pick cut_short -goal rsnm_3s] 0 2
} -result {1 {habsize pick: sweep-1.csv: cut short, no #end row} {}}

test pick-sweep-garbled {a figure that is not a number} -body {
    lrange [pick garbled -goal rsnm_3s] 0 2
} -result {1 {habsize pick: sweep-1.csv: row 2, snm.hsnm is not a number: "43O"} {}}

test pick-sweep-no-row {a sweep without wsnm} -body {
    lrange [pick no_wsnm -goal rsnm_3s] 0 2
} -result {1 {habsize pick: sweep-1.csv lacks snm.wsnm of the binding row wsnm} {}}

test pick-sweep-no-corner {a sweep without fs} -body {
    lrange [pick no_fs -goal rsnm_3s] 0 2
} -result {1 {habsize pick: sweep-1.csv lacks corner fs of the binding row hsnm} {}}

test pick-drc-none-clean {no point clean by drc} -body {
    lrange [pick all_dirty -goal rsnm_3s] 0 2
} -result {1 {habsize pick: no point of sweep-1.csv is clean by drc (2 points)} {}}

test pick-drc-missing {a sweep table without drc verdicts} -body {
    lrange [pick no_drc -goal rsnm_3s] 0 2
} -result {1 {habsize pick: sweep-1.csv: no drc verdicts, the sweep did not judge its points by the kit's rules; sweep again} {}}

test pick-drc-estimate-only {without drc verdicts a sweep is read for the estimate alone} -body {
    set file [file join $cases no_drc sweep-1.csv]
    set sweep [::habsize::pick::sweep $file ppn10t 0]
    list [dict get $sweep columns] [dict get $sweep points 1 drc] [dict get $sweep points 1 area] \
        [lindex [failure {::habsize::pick::sweep $file ppn10t}] 0]
} -result {{snm.hsnm snm.rsnm snm.wsnm} {not judged} 20.0 {HABSIZE PICK}}

test pick-drc-garbled {a verdict that is neither clean, not clean nor not drawn} -body {
    lrange [pick drc_garbled -goal rsnm_3s] 0 2
} -result {1 {habsize pick: sweep-1.csv: row 2, drc verdict "dirty" is neither clean, not clean nor not drawn} {}}

test pick-drc-two {one point with two verdicts} -body {
    lrange [pick drc_two -goal rsnm_3s] 0 2
} -result {1 {habsize pick: sweep-1.csv: row 3, point 1 has other sizes, another area or another drc verdict than its first row} {}}

test pick-drc-not-drawn {a point clean and not drawn at once} -body {
    lrange [pick drc_not_drawn -goal rsnm_3s] 0 2
} -result {1 {habsize pick: sweep-1.csv: row 2, drc "clean" with area "not drawn"} {}}

test pick-out-made {-out naming a folder that does not exist yet} -body {
    set out [file join $scratch made deeper]
    set status [catch {exec [info nameofexecutable] [file join $root bin habsize] pick ppn10t \
        -goal rsnm_3s -from [file join $cases area] -out $out 2>@1} output]
    list $status [lsort [glob -nocomplain -tails -directory $out *]]
} -result {0 {pick-1.txt ppn10t.param}}

test pick-out-refused {-out below a file, which cannot be a folder} -body {
    set file [file join $scratch plain]
    close [open $file w]
    set status [catch {exec [info nameofexecutable] [file join $root bin habsize] pick ppn10t \
        -goal rsnm_3s -from [file join $cases area] -out [file join $file sub] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [string map [list $scratch/ {}] $output]
} -result {1 {habsize pick: -out plain/sub: can't create directory "plain": file already exists}}

test pick-mc-missing {no mc and no samples in the sweep} -body {
    lrange [pick no_mc -goal rsnm_3s] 0 2
} -result {1 {habsize pick: no mc-N.csv in CASE, and sweep-1.csv has no mismatch samples} {}}

test pick-mc-no-sizes {an mc without its sizes} -body {
    lrange [pick mc_old -goal rsnm_3s] 0 2
} -result {1 {habsize pick: mc-1.csv: not a Monte Carlo of ppn10t with its sizes; its header must begin sample,seed,corner,wpd,lpd,wpu,lpu,wpx,lpx,wpg,lpg,wra,lra,wrd,lrd} {}}

test pick-mc-two-sizes {an mc of two sizes} -body {
    lrange [pick mc_two_sizes -goal rsnm_3s] 0 2
} -result {1 {habsize pick: mc-1.csv: row 16 has other sizes than the first row} {}}

test pick-mc-short {an mc without fs} -body {
    lrange [pick mc_short -goal rsnm_3s] 0 2
} -result {1 {habsize pick: mc-1.csv lacks snm.hsnm at fs} {}}

test pick-unknown-cell {a cell without a configuration} -body {
    lassign [pick area -goal rsnm_3s] status
    set code [catch {exec [info nameofexecutable] [file join $root bin habsize] pick nokit -goal rsnm_3s 2>@1} output]
    list $status $code [lindex [split $output \n] 0]
} -result {0 1 {habsize pick: unknown cell nokit: no signoff/nokit.toml}}

file delete -force $scratch
cleanupTests
