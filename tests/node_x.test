# the node_x bench's hold SNM and the node X study tables

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases snm]
set script [file join $root habsize node_x.tcl]
source $script
lappend auto_path [file join $root habsize]
package require habsize::run

# run folder with one analytic case for each reading
proc run_folder {vss input output} {
    global cases
    set folder [file join [temporaryDirectory] node_x_run]
    file delete -force $folder
    file mkdir $folder
    foreach reading {vss input output} name [list $vss $input $output] {
        foreach forced {q qb} {
            file copy [file join $cases ${name}_$forced.txt] [file join $folder node_x_${reading}_$forced.txt]
        }
    }
    return $folder
}

# curve file of the given lines in a run folder
proc rewrite {folder name lines} {
    set channel [open [file join $folder $name] w]
    puts $channel [join $lines \n]
    close $channel
}

# errorcode and message, with the folder left out
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] [string map [list [temporaryDirectory]/ {}] $message]]
}

# exit status and output of script mode
proc script {args} {
    global script
    set channel [open |[list [info nameofexecutable] $script {*}$args 2>@1] r]
    set output [string trimright [read $channel]]
    set status [catch {close $channel} message options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status [string map [list [temporaryDirectory]/ {}] $output]]
}

# known figures of the worked example
test node_x-figures {three readings, smaller lobes of the hand figures} -body {
    ::habsize::node_x::bench [run_folder right_smaller equal left_smaller] 1.2
} -result {{hsnm_vss = 410.00} {hsnm_input = 450.00} {hsnm_output = 410.00}}

test node_x-one-state {a butterfly with one state prints failed, never a number} -body {
    set lines [::habsize::node_x::bench [run_folder equal write_gap equal] 1.2]
    lrange $lines 1 2
} -result {{hsnm_input = failed} {hsnm_input: the curves have no metastable crossing, so the cell holds one state only}}

# broken curve files
test node_x-file-missing {a missing curve fails the whole run} -body {
    set folder [run_folder equal equal equal]
    file delete [file join $folder node_x_output_qb.txt]
    failure {::habsize::node_x::bench $folder 1.2}
} -result {{HABSIZE SNM CURVE} {node_x_run/node_x_output_qb.txt: no such curve file}}

test node_x-file-garbled {a garbled line fails the whole run} -body {
    set folder [run_folder equal equal equal]
    rewrite $folder node_x_input_q.txt {{0.00 1.20} {0.01 1.2x} {0.02 1.20}}
    failure {::habsize::node_x::bench $folder 1.2}
} -result {{HABSIZE SNM CURVE} {node_x_run/node_x_input_q.txt:2: not a line of two numbers: 0.01 1.2x}}

test node_x-file-cut-short {a sweep that starts late fails} -body {
    set folder [run_folder equal equal equal]
    set lines {}
    for {set step 40} {$step <= 120} {incr step} {
        set in [expr {$step / 100.0}]
        lappend lines [format "%.2f %.4f" $in [expr {min(1.2, max(0.0, 0.6 - 4 * ($in - 0.6)))}]]
    }
    rewrite $folder node_x_vss_qb.txt $lines
    failure {::habsize::node_x::bench $folder 1.2}
} -result {{HABSIZE SNM CURVE} {node_x_run/node_x_vss_qb.txt: forced voltage starts at 0.4, not at 0}}

test node_x-file-gap {a sweep with missing points fails} -body {
    set folder [run_folder equal equal equal]
    rewrite $folder node_x_vss_q.txt {{0.0 1.2} {0.3 1.2} {0.4 1.2} {0.9 0.0} {1.2 0.0}}
    failure {::habsize::node_x::bench $folder 1.2}
} -result {{HABSIZE SNM CURVE} {node_x_run/node_x_vss_q.txt: forced voltage jumps from 0.4 by 0.5 V}}

test node_x-wrong-supply {curves of another supply fail} -body {
    failure {::habsize::node_x::bench [run_folder equal equal equal] 0.9}
} -result {{HABSIZE SNM CURVE} {node_x_run/node_x_vss_q.txt: forced voltage ends at 1.2, not at VDD 0.9}}

# curves of seed 110012 at tt (R25)
set fixtures [file join $root tests fixtures node_x]

# run folder of the sample, one file replaced by the given lines
proc fixture_folder {{name {}} {lines {}}} {
    global fixtures
    set folder [file join [temporaryDirectory] node_x_fixture]
    file delete -force $folder
    file copy [file join $fixtures tt_110012] $folder
    if {$name ne {}} {
        rewrite $folder $name $lines
    }
    return $folder
}

# points of a curve file, line K (from 1) raised to VALUE
proc raised {file k value} {
    set lines [split [string trimright [::habsize::run::slurp $file]] \n]
    lset lines [expr {$k - 1}] [format "%s %s" [lindex [lindex $lines [expr {$k - 1}]] 0] $value]
    return $lines
}

test node_x-fixture-110012 {the sample's curves at the decks' tolerances measure} -body {
    ::habsize::node_x::bench [fixture_folder] 1.2
} -result {{hsnm_vss = 481.16} {hsnm_input = 495.87} {hsnm_output = 339.47}}

test node_x-fixture-110012-default {the same output reading at ngspice's default tolerances is refused} -body {
    set folder [fixture_folder]
    file copy -force [file join $fixtures tt_110012_default_output_qb.txt] [file join $folder node_x_output_qb.txt]
    failure {::habsize::node_x::bench $folder 1.2}
} -result {{HABSIZE SNM CURVE} {node_x_fixture/node_x_output_qb.txt:2: read voltage rises from 1.196977168 to 1.1971164412, more than the solver's 25.9 uV, the curve is not monotonic}}

# first point 1.1971262083 V, 25.94 uV allowed above it
test node_x-fixture-rise-past {the second point 26.5 uV above the first is refused} -body {
    set file [file join $fixtures tt_110012 node_x_output_qb.txt]
    failure {::habsize::node_x::bench [fixture_folder node_x_output_qb.txt [raised $file 2 1.1971527083]] 1.2}
} -result {{HABSIZE SNM CURVE} {node_x_fixture/node_x_output_qb.txt:2: read voltage rises from 1.1971262083 to 1.1971527083, more than the solver's 25.9 uV, the curve is not monotonic}}

test node_x-fixture-rise-within {the second point 25.0 uV above the first measures} -body {
    set file [file join $fixtures tt_110012 node_x_output_qb.txt]
    ::habsize::node_x::bench [fixture_folder node_x_output_qb.txt [raised $file 2 1.1971512083]] 1.2
} -result {{hsnm_vss = 481.16} {hsnm_input = 495.87} {hsnm_output = 339.47}}

test node_x-fixture-lobe-bump {a point 20 mV above its neighbour inside the lobe is refused} -body {
    set file [file join $fixtures tt_110012 node_x_output_qb.txt]
    failure {::habsize::node_x::bench [fixture_folder node_x_output_qb.txt [raised $file 311 1.0830206578]] 1.2}
} -result {{HABSIZE SNM CURVE} {node_x_fixture/node_x_output_qb.txt:311: read voltage rises from 1.0630206578 to 1.0830206578, more than the solver's 23.7 uV, the curve is not monotonic}}

test node_x-fixture-sf-110003 {sf seed 110003's output reading: refused at the default tolerances, read at the decks'} -body {
    catch {::habsize::snm::read_curve [file join $fixtures sf_110003_default_output_qb.txt] 1.2} message options
    list [dict get $options -errorcode] [string map [list $fixtures/ {}] $message] \
        [llength [::habsize::snm::read_curve [file join $fixtures sf_110003_output_qb.txt] 1.2]]
} -result {{HABSIZE SNM CURVE} {sf_110003_default_output_qb.txt:8: read voltage rises from 1.1547523395 to 1.155509333, more than the solver's 25.1 uV, the curve is not monotonic} 1201}

# script mode
test node_x-script-signoff {script mode reads SIGNOFF_DIR and SIGNOFF_VDD} -body {
    set ::env(SIGNOFF_DIR) [run_folder right_smaller equal left_smaller]
    set ::env(SIGNOFF_VDD) 1.2
    set result [script]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    set result
} -result {0 {hsnm_vss = 410.00
hsnm_input = 450.00
hsnm_output = 410.00}}

test node_x-script-missing {script mode exits 1 on a missing file} -body {
    set folder [run_folder equal equal equal]
    file delete [file join $folder node_x_vss_q.txt]
    script $folder 1.2
} -result {1 {node_x.tcl: node_x_run/node_x_vss_q.txt: no such curve file}}

test node_x-script-usage {script mode without a folder} -body {
    lindex [script] 0
} -result 1

file delete -force [file join [temporaryDirectory] node_x_run] [file join [temporaryDirectory] node_x_fixture]

# ----- the study tables

package require habsize::table

set table_script [file join $root runs node_x_table.tcl]
set tables [file join [temporaryDirectory] node_x_tables]

# nominal grid: vx 100 times PU's multiple plus PX's, area 20 plus both
proc grid_file {name {change {}}} {
    global tables
    set header {point wpd wpu wpx corner node_x.vx node_x.vx0 node_x.vx_1v0 node_x.vx0_1v0 ppn10t.area_um2}
    set rows {}
    set point 0
    foreach pu {1 2 3} {
        foreach px {1 3 5} {
            incr point
            lappend rows [list $point 1.26 [format %.2f [expr {0.42 * $pu}]] [format %.2f [expr {0.42 * $px}]] tt \
                [expr {100 * $pu + $px}] 1199.999999 [expr {100 * $pu + $px - 30}] 999.999999 [expr {20 + $pu + $px}]]
        }
    }
    if {$change ne {}} {
        set rows [apply [list {header rows} $change] $header $rows]
    }
    file mkdir $tables
    set file [file join $tables $name.csv]
    ::habsize::table::write $file $header $rows
    return $file
}

# samples at PU 0.42 and PX 0.84, vx in the given order, after the nominal row
proc samples_file {name vx {change {}}} {
    global tables
    set header {point wpd wpu wpx corner sample seed node_x.vx node_x.vx0 node_x.vx_1v0 node_x.vx0_1v0 ppn10t.area_um2}
    set rows [list {1 1.26 0.42 0.84 tt nominal nominal 25 1200 0 1000 23.5}]
    set zero {1199.999998 1199.999999 1200.000001 1200.000002}
    set k 0
    foreach value $vx {
        lappend rows [list 1 1.26 0.42 0.84 tt $k [expr {$k + 1}] $value [lindex $zero $k] [expr {$value - 30}] \
            [expr {[lindex $zero $k] - 200}] 23.5]
        incr k
    }
    if {$change ne {}} {
        set rows [apply [list {header rows} $change] $header $rows]
    }
    file mkdir $tables
    set file [file join $tables $name.csv]
    ::habsize::table::write $file $header $rows
    return $file
}

# exit status and the output, folder left out
proc node_x_table {args} {
    global table_script tables
    set status [catch {exec [info nameofexecutable] $table_script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [string map [list $tables/ {}] $output]
}

set up {10 20 30 40}
set down {40 30 20 10}

test node_x-table-grid {first and last rows of the grid beside Table 2} -body {
    lassign [node_x_table [grid_file grid] [samples_file samples $up]] status output
    set lines [split $output \n]
    list $status [lindex $lines 2] [lindex $lines 10] [llength $lines]
} -result {0 {| 0.42 | 0.42 | 120 / 120 | 101.0 | 71.0 | 38.12 | 1200.0 | 1000.0 | 1000.0 | 22.00 |} {| 1.26 | 2.10 | 360 / 600 | 305.0 | 275.0 | 34.73 | 1200.0 | 1000.0 | 1000.0 | 28.00 |} 18}

# vx 10 to 40: mean 25, sigma sqrt(500/3) = 12.91; vx0 -2, -1, 1, 2 nV: sigma sqrt(10/3) = 1.83 nV
test node_x-table-spread {mean, sigma and range of the samples beside Fig. 5} -body {
    lassign [node_x_table [grid_file grid] [samples_file samples $up]] status output
    list $status [lrange [split $output \n] 14 end]
} -result {0 {{| vx | 1.2 V | 4 | 25.00 | 12.91 mV | 38.73 mV | 10.00 to 40.00 | not given |} {| vx_1v0 | 1.0 V | 4 | -5.00 | 12.91 mV | 38.73 mV | -20.00 to 10.00 | 7.628 mV |} {| vx0 | 1.2 V | 4 | 1200.000000 | 1.8 nV | 5.5 nV | 1199.999998 to 1200.000002 | not given |} {| vx0_1v0 | 1.0 V | 4 | 1000.000000 | 1.8 nV | 5.5 nV | 999.999998 to 1000.000002 | 45.26 nV |}}}

test node_x-table-order {samples in falling order give the same table} -body {
    string equal [node_x_table [grid_file grid] [samples_file up $up]] [node_x_table [grid_file grid] [samples_file down $down]]
} -result 1

test node_x-table-not-drawn {a point that the layout script cannot draw keeps its mark} -body {
    set file [grid_file not_drawn {lset rows 0 end "not drawn"; return $rows}]
    lindex [split [lindex [node_x_table $file [samples_file samples $up]] 1] \n] 2
} -result {| 0.42 | 0.42 | 120 / 120 | 101.0 | 71.0 | 38.12 | 1200.0 | 1000.0 | 1000.0 | not drawn |}

test node_x-table-usage {one file only} -body {
    node_x_table [grid_file grid]
} -result {1 {node_x_table.tcl: usage: tclsh runs/node_x_table.tcl GRID_CSV SAMPLES_CSV}}

test node_x-table-grid-missing {a grid file that does not exist} -body {
    node_x_table [file join $tables none.csv] [samples_file samples $up]
} -result {1 {node_x_table.tcl: none.csv: cannot read}}

test node_x-table-grid-cut-short {a grid file without its #end row} -body {
    set file [grid_file cut]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set channel [open $file w]
    puts -nonewline $channel [join [lrange [split $text \n] 0 end-2] \n]\n
    close $channel
    node_x_table $file [samples_file samples $up]
} -result {1 {node_x_table.tcl: cut.csv: cut short, no #end row}}

test node_x-table-grid-no-column {a grid without vx0_1v0} -body {
    set file [file join $tables no_column.csv]
    ::habsize::table::write $file {point wpd wpu wpx corner node_x.vx node_x.vx0 node_x.vx_1v0 ppn10t.area_um2} \
        {{1 1.26 0.42 0.42 tt 101 1200 71 22}}
    node_x_table $file [samples_file samples $up]
} -result {1 {node_x_table.tcl: no_column.csv: no column node_x.vx0_1v0}}

test node_x-table-grid-point-missing {a grid of eight points} -body {
    node_x_table [grid_file eight {lrange $rows 0 end-1}] [samples_file samples $up]
} -result {1 {node_x_table.tcl: eight.csv: no point at PU 1.26 um and PX 2.10 um}}

test node_x-table-grid-point-twice {a grid with one point twice} -body {
    node_x_table [grid_file twice {lset rows 1 [lreplace [lindex $rows 0] 0 0 2]; return $rows}] [samples_file samples $up]
} -result {1 {node_x_table.tcl: twice.csv: PU 0.42 um and PX 0.42 um twice}}

test node_x-table-grid-off-width {PX 1.265 um, one grid step past three times 0.42 um} -body {
    node_x_table [grid_file off {lset rows 1 3 1.265; return $rows}] [samples_file samples $up]
} -result {1 {node_x_table.tcl: off.csv: wpx 1.265 um is not 1, 3, 5 times 0.42 um}}

test node_x-table-grid-corner {a grid point at ss} -body {
    node_x_table [grid_file corner {lset rows 4 4 ss; return $rows}] [samples_file samples $up]
} -result {1 {node_x_table.tcl: corner.csv: point 5 is at ss, not at tt}}

test node_x-table-grid-sizes {a grid whose PD is not the same on every row} -body {
    node_x_table [grid_file sizes {lset rows 8 1 0.84; return $rows}] [samples_file samples $up]
} -result {1 {node_x_table.tcl: sizes.csv: wpd is not the same on every row: 0.84, 1.26}}

test node_x-table-grid-garbled {a figure that is not a number} -body {
    node_x_table [grid_file garbled {lset rows 0 5 1x01; return $rows}] [samples_file samples $up]
} -result {1 {node_x_table.tcl: garbled.csv: node_x.vx at PU 0.42 um and PX 0.42 um is not a number: 1x01}}

test node_x-table-grid-with-samples {the sample table given as the grid} -body {
    set file [samples_file samples $up]
    node_x_table $file $file
} -result {1 {node_x_table.tcl: samples.csv: a sweep with mismatch samples, not the nominal grid}}

test node_x-table-spread-nominal {the grid given as the samples} -body {
    set file [grid_file grid]
    node_x_table $file $file
} -result {1 {node_x_table.tcl: grid.csv: no mismatch samples}}

test node_x-table-spread-sizes {samples at PX 0.845 um, one grid step past 0.84 um} -body {
    node_x_table [grid_file grid] [samples_file other $up {lmap row $rows {lreplace $row 3 3 0.845}}]
} -result {1 {node_x_table.tcl: other.csv: wpx 0.845 um, not 0.84 um}}

test node_x-table-spread-gap {samples 0, 1 and 3} -body {
    node_x_table [grid_file grid] [samples_file gap $up {lreplace $rows 3 3}]
} -result {1 {node_x_table.tcl: gap.csv: samples run to 3 with sample 2 missing}}

test node_x-table-spread-twice {sample 1 twice} -body {
    node_x_table [grid_file grid] [samples_file twice $up {lset rows 3 5 1; return $rows}]
} -result {1 {node_x_table.tcl: twice.csv: sample 1 is garbled or given twice}}

test node_x-table-spread-two {two samples, the fewest with a sigma} -body {
    lassign [node_x_table [grid_file grid] [samples_file two {10 20}]] status output
    list $status [lindex [split $output \n] 14]
} -result {0 {| vx | 1.2 V | 2 | 15.00 | 7.07 mV | 21.21 mV | 10.00 to 20.00 | not given |}}

test node_x-table-spread-one {a single sample has no sigma} -body {
    node_x_table [grid_file grid] [samples_file one {10}]
} -result {1 {node_x_table.tcl: one.csv: node_x.vx: 1 values, a sigma needs at least 2}}

test node_x-table-spread-garbled {a sample whose figure is not a number} -body {
    node_x_table [grid_file grid] [samples_file garbled $up {lset rows 2 9 9x9; return $rows}]
} -result {1 {node_x_table.tcl: garbled.csv: node_x.vx_1v0 of sample 1 is not a number: 9x9}}

file delete -force $tables
cleanupTests
