# habsize sweep -runs on a copy of the project, with a stand-in ngspice;
# runs xschem, magic, signoff's drc and the klayout area of each point

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root habsize]
package require habsize::sizes
package require habsize::run
package require habsize::table
set cases [file join $root tests cases sweep]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] habsize-sweep-samples-[pid]]
file delete -force $scratch
file mkdir $scratch

# copy of the project with its views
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

# exit status, last line of output, files written to -out, and the -out folder
proc sweep {standin args} {
    global env project cache scratch cases
    set out [file join $scratch out[incr ::outs]]
    file mkdir $out
    set saved [array get env]
    set env(PATH) [file join $cases $standin]:$env(PATH)
    set env(XDG_CACHE_HOME) $cache
    try {
        set channel [open |[list [info nameofexecutable] [file join $project bin habsize] sweep ppn10t {*}$args -out $out 2>@1] r]
        set output [string trimright [read $channel]]
        set status [catch {close $channel} message options]
        if {$status} {
            set status [lindex [dict get $options -errorcode] end]
        }
    } finally {
        array unset env *
        array set env $saved
    }
    set output [string map [list $out/ {}] $output]
    set written [lsort [glob -nocomplain -tails -directory $out *]]
    return [list $status [lindex [split $output \n] end] $written $out]
}

# the named columns of a table, and whether the sizes not named are those of
# the size file in every row
proc columns {file names} {
    lassign [::habsize::table::read $file] header rows
    set read [::habsize::sizes::read [file join $::project sizes ppn10t.param] ppn10t]
    set kept 1
    set picked {}
    foreach row $rows {
        set values [dict create {*}[join [lmap name $header value $row {list $name $value}]]]
        foreach name [::habsize::sizes::params ppn10t] {
            if {$name ni $names && [dict get $values $name] ne [::habsize::sizes::decimal [dict get $read $name]]} {
                set kept 0
            }
        }
        lappend picked [lmap name $names {dict get $values $name}]
    }
    return [list $header $kept $picked]
}

set runs [file join $project build runs sweep]
set figures {point wpg corner sample seed write_trip.vtrip write_trip.w_pgl}

test sweep-samples-table {two points, each its nominal row then two samples} -body {
    lassign [sweep samples -vary {wpg 0.42:0.63:0.21} -corners tt -benches write_trip -runs 2 -j 1] status message written out
    list $status $message $written {*}[columns [file join $out sweep-1.csv] $figures]
} -result {0 {habsize sweep: 2 points at 1 corners, nominal and 2 samples (seeds 1 to 2) each, 2 of 2 drawn, 2 clean by drc; wrote sweep-1.csv} {sweep-1.csv sweep-1.md} {point wpd lpd wpu lpu wpx lpx wpg lpg wra lra wrd lrd corner sample seed write_trip.vtrip write_trip.w_pgl ppn10t.area_um2 ppn10t.drc} 1 {{1 0.42 tt nominal nominal 500 0.42} {1 0.42 tt 0 1 611.5 0.42} {1 0.42 tt 1 2 612.5 0.42} {2 0.63 tt nominal nominal 500 0.63} {2 0.63 tt 0 1 611.5 0.63} {2 0.63 tt 1 2 612.5 0.63}}}

test sweep-samples-area {every row of a point holds the point's area} -body {
    lassign [::habsize::table::read [file join $scratch out1 sweep-1.csv]] header rows
    set areas [lmap row $rows {lindex $row end-1}]
    list [llength [lsort -unique [lrange $areas 0 2]]] [llength [lsort -unique [lrange $areas 3 5]]] \
        [string is double -strict [lindex $areas 0]] [string is double -strict [lindex $areas 3]]
} -result {1 1 1 1}

test sweep-samples-folders {nominal under the corner, samples under CORNER_seed_N, mismatch models for samples only} -body {
    lmap folder {p1/tt p1/tt_seed_1 p1/tt_seed_2 p2/tt_seed_2} {
        set deck [::habsize::run::slurp [file join $runs $folder write_trip run.sp]]
        list $folder [lindex [regexp -inline -line {^\.option seed=.*$} $deck] 0] [regexp -line {_mm\.spice"$} $deck]
    }
} -result {{p1/tt {.option seed=1} 0} {p1/tt_seed_1 {.option seed=1} 1} {p1/tt_seed_2 {.option seed=2} 1} {p2/tt_seed_2 {.option seed=2} 1}}

test sweep-samples-record {the .md names the samples and their seeds} -body {
    set text [::habsize::run::slurp [file join $scratch out1 sweep-1.md]]
    regexp -inline {nominal devices and [^)]*\)} $text
} -result {{nominal devices and 2 mismatch samples at each point and corner (sample k from 0 at seed 0*10000+k+1, seeds 1 to 2)}}

test sweep-samples-seed {one point, -seed 11 runs at 110001 and 110002} -body {
    lassign [sweep samples -vary {wpg 0.42:0.42:0.21} -corners tt -benches write_trip -runs 2 -seed 11 -j 1] status message written out
    list $status $message [lindex [columns [file join $out sweep-1.csv] $figures] 2] \
        [lsort [glob -tails -directory [file join $runs p1] *_seed_*]]
} -result {0 {habsize sweep: 1 points at 1 corners, nominal and 2 samples (seeds 110001 to 110002) each, 1 of 1 drawn, 1 clean by drc; wrote sweep-1.csv} {{1 0.42 tt nominal nominal 500 0.42} {1 0.42 tt 0 110001 110611.5 0.42} {1 0.42 tt 1 110002 110612.5 0.42}} {tt_seed_110001 tt_seed_110002}}

test sweep-samples-without-runs {without -runs the table is as before, nominal only} -body {
    lassign [sweep samples -vary {wpg 0.42:0.42:0.21} -corners tt -benches write_trip -j 1] status message written out
    lassign [::habsize::table::read [file join $out sweep-1.csv]] header rows
    list $status $message $header [llength $rows] [lrange [lindex $rows 0] 14 15] \
        [lsort [glob -types d -tails -directory [file join $runs p1] *]]
} -result {0 {habsize sweep: 1 points at 1 corners, 1 of 1 drawn, 1 clean by drc; wrote sweep-1.csv} {point wpd lpd wpu lpu wpx lpx wpg lpg wra lra wrd lrd corner write_trip.vtrip write_trip.w_pgl ppn10t.area_um2 ppn10t.drc} 1 {500 0.42} {build tt}}

file delete -force $scratch
cleanupTests
