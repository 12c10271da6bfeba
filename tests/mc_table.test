# mean-3σ of habsize mc against signoff's values.csv

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root runs mc_table.tcl]
set cases [file join $root tests cases mc_table]
set folder [file join [temporaryDirectory] mc_table]

# Each compared column of mc.csv holds c-d, c and c+d at a corner (d = 4
# for the write margins, 2 elsewhere), so the mean is c, the sample sigma
# is sqrt((d*d + 0 + d*d) / 2) = d and mean-3σ is c-3d. At tt, hsnm 470,
# 472 and 474 give 472 - 6 = 466, and wsnm 546, 550 and 554 give
# 550 - 12 = 538. values.csv holds c-3d and c+3d, except 486.25 for hsnm
# at ss (486 from 490, 492, 494) and 467.5 for wsnm_0v9 at fs (468 from
# 476, 480, 484).

proc reset {} {
    file delete -force $::folder
    file copy $::cases $::folder
}

proc write {name text} {
    set channel [open [file join $::folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

proc lines_of {name} {
    set channel [open [file join $::folder $name] r]
    set text [read $channel]
    close $channel
    split [string trimright $text \n] \n
}

# whole lines replaced at once, {} drops one
proc edit {name changes} {
    set lines [lines_of $name]
    dict for {old new} $changes {
        if {[llength [lsearch -all -exact $lines $old]] != 1} {
            error "$name: no single line $old"
        }
    }
    set kept {}
    foreach line $lines {
        if {[dict exists $changes $line]} {
            set line [dict get $changes $line]
            if {$line eq {}} {
                continue
            }
        }
        lappend kept $line
    }
    write $name [join $kept \n]\n
}

proc drop {name pattern} {
    set lines [lines_of $name]
    set kept [lsearch -all -inline -not -regexp $lines $pattern]
    if {[llength $kept] == [llength $lines]} {
        error "$name: no line matches $pattern"
    }
    write $name [join $kept \n]\n
}

# files by name in the folder, then the limit
proc table {args} {
    set arguments [lmap name [lrange $args 0 1] {file join $::folder $name}]
    lappend arguments {*}[lrange $args 2 end]
    set channel [open |[list [info nameofexecutable] $::script {*}$arguments 2>@1] r]
    set output [string trimright [read $channel]]
    set status [catch {close $channel}]
    return [list $status [string map [list $::folder/ {}] $output]]
}

# exit status and the last line
proc summary {args} {
    lassign [table {*}$args] status output
    list $status [lindex [split $output \n] end]
}

# exit status and the script's own complaints, without the table
proc refusal {args} {
    lassign [table {*}$args] status output
    list $status {*}[lsearch -all -inline -glob [split $output \n] mc_table.tcl:*]
}

proc row {output row corner} {
    lsearch -inline -glob [split $output \n] "| $row | $corner |*"
}

# agreement and the limit
test mc-table-agree {every row within the limit} -setup reset -body {
    table values.csv mc.csv
} -result [list 0 [string trimright [::tcltest::viewFile agree.out $cases]]]

test mc-table-limit-past {1.01 mV apart at hsnm tt} -setup reset -body {
    edit values.csv {
        {hsnm,"tt, 3sigma of 3 samples",466,mV,layout} {hsnm,"tt, 3sigma of 3 samples",467.01,mV,layout}
    }
    summary values.csv mc.csv
} -result {1 {Largest difference 1.0100 mV, limit 1.0 mV, 1 over.}}

test mc-table-limit-inside {0.99 mV apart at hsnm tt} -setup reset -body {
    edit values.csv {
        {hsnm,"tt, 3sigma of 3 samples",466,mV,layout} {hsnm,"tt, 3sigma of 3 samples",465.01,mV,layout}
    }
    summary values.csv mc.csv
} -result {0 {Largest difference 0.9900 mV, limit 1.0 mV, 0 over.}}

test mc-table-limit-given {a limit of 2.0 mV, and one equal to the largest difference} -setup reset -body {
    set equal [summary values.csv mc.csv 0.5]
    edit values.csv {
        {hsnm,"tt, 3sigma of 3 samples",466,mV,layout} {hsnm,"tt, 3sigma of 3 samples",467.01,mV,layout}
    }
    list $equal [summary values.csv mc.csv 2.0]
} -result {{0 {Largest difference 0.5000 mV, limit 0.5 mV, 0 over.}} {0 {Largest difference 1.0100 mV, limit 2.0 mV, 0 over.}}}

test mc-table-limit-printed {a limit of 0.25 mV printed as given} -setup reset -body {
    summary values.csv mc.csv 0.25
} -result {1 {Largest difference 0.5000 mV, limit 0.25 mV, 1 over.}}

# the lower of signoff's two lines
test mc-table-low-first {mean-3σ on the first line} -setup reset -body {
    lassign [table values.csv mc.csv] status output
    list $status [row $output hsnm tt]
} -result {0 {| hsnm | tt | 3 | 466.0000 | 466.0000 | 0.0000 |}}

test mc-table-low-last {mean-3σ on the second line} -setup reset -body {
    edit values.csv {
        {hsnm,"tt, 3sigma of 3 samples",466,mV,layout} {hsnm,"tt, 3sigma of 3 samples",478,mV,layout}
        {hsnm,"tt, 3sigma of 3 samples",478,mV,layout} {hsnm,"tt, 3sigma of 3 samples",466,mV,layout}
    }
    lassign [table values.csv mc.csv] status output
    list $status [row $output hsnm tt]
} -result {0 {| hsnm | tt | 3 | 466.0000 | 466.0000 | 0.0000 |}}

# largest difference of two corners
test mc-table-largest-first {1.5 mV at tt, then 1.2 mV at sf} -setup reset -body {
    edit values.csv {
        {hsnm,"tt, 3sigma of 3 samples",466,mV,layout} {hsnm,"tt, 3sigma of 3 samples",467.5,mV,layout}
        {hsnm,"sf, 3sigma of 3 samples",464,mV,layout} {hsnm,"sf, 3sigma of 3 samples",462.8,mV,layout}
    }
    summary values.csv mc.csv
} -result {1 {Largest difference 1.5000 mV, limit 1.0 mV, 2 over.}}

test mc-table-largest-last {1.2 mV at tt, then 1.5 mV at sf} -setup reset -body {
    edit values.csv {
        {hsnm,"tt, 3sigma of 3 samples",466,mV,layout} {hsnm,"tt, 3sigma of 3 samples",467.2,mV,layout}
        {hsnm,"sf, 3sigma of 3 samples",464,mV,layout} {hsnm,"sf, 3sigma of 3 samples",462.5,mV,layout}
    }
    summary values.csv mc.csv
} -result {1 {Largest difference 1.5000 mV, limit 1.0 mV, 2 over.}}

# bad inputs
test mc-table-usage {one argument} -setup reset -body {
    refusal values.csv
} -result {1 {mc_table.tcl: usage: tclsh runs/mc_table.tcl SIGNOFF_VALUES_CSV HABSIZE_MC_CSV ?LIMIT_MV?}}

test mc-table-limit-not-number {a limit that is not a number} -setup reset -body {
    refusal values.csv mc.csv 1,0
} -result {1 {mc_table.tcl: limit 1,0 is not a number}}

test mc-table-missing-file {either file missing} -setup reset -body {
    list [refusal none.csv mc.csv] [refusal values.csv none.csv]
} -result {{1 {mc_table.tcl: none.csv: cannot read}} {1 {mc_table.tcl: none.csv: cannot read}}}

test mc-table-empty-file {either file empty} -setup reset -body {
    list [refusal empty.csv mc.csv] [refusal values.csv empty.csv]
} -result {{1 {mc_table.tcl: empty.csv: no rows}} {1 {mc_table.tcl: empty.csv: no rows}}}

test mc-table-other-header {the two files swapped, and another header} -setup reset -body {
    set swapped [refusal mc.csv values.csv]
    edit values.csv {row,where,value,unit,netlist row,corner,value,unit,netlist}
    list $swapped [refusal values.csv mc.csv]
} -result {{1 {mc_table.tcl: mc.csv: not a values.csv of signoff}} {1 {mc_table.tcl: values.csv: not a values.csv of signoff}}}

test mc-table-no-end {habsize table without its #end row} -setup reset -body {
    edit mc.csv {#end,15 {}}
    refusal values.csv mc.csv
} -result {1 {mc_table.tcl: mc.csv: not a whole table of habsize mc}}

test mc-table-signoff-row-missing {no hsnm_0v9 lines at sf} -setup reset -body {
    drop values.csv {^hsnm_0v9,"sf,}
    refusal values.csv mc.csv
} -result {1 {mc_table.tcl: values.csv: no hsnm_0v9 at sf}}

test mc-table-habsize-corner-missing {no samples at fs} -setup reset -body {
    drop mc.csv {^\d+,\d+,fs,}
    edit mc.csv {#end,15 #end,12}
    refusal values.csv mc.csv
} -result {1 {mc_table.tcl: mc.csv: no snm.hsnm at fs}}

test mc-table-sample-count {two samples at ss against signoff's 3} -setup reset -body {
    edit mc.csv {1,2,ss,492,492,548,0,352,352,446,176 {} #end,15 #end,14}
    refusal values.csv mc.csv
} -result {1 {mc_table.tcl: hsnm at ss: 2 samples against signoff's 3}}

test mc-table-signoff-not-number {a failed value in values.csv} -setup reset -body {
    edit values.csv {
        {wsnm,"sf, 3sigma of 3 samples",486,mV,layout} {wsnm,"sf, 3sigma of 3 samples",failed,mV,layout}
    }
    refusal values.csv mc.csv
} -result {1 {mc_table.tcl: values.csv: wsnm at sf has no number}}

test mc-table-signoff-nan {nan in values.csv} -setup reset -body {
    edit values.csv {
        {wsnm_0v9,"ff, 3sigma of 3 samples",428,mV,layout} {wsnm_0v9,"ff, 3sigma of 3 samples",nan,mV,layout}
    }
    refusal values.csv mc.csv
} -result {1 {mc_table.tcl: values.csv: wsnm_0v9 at ff has no number}}

test mc-table-habsize-not-number {a garbled value in the habsize table} -setup reset -body {
    edit mc.csv {1,2,ss,492,492,548,0,352,352,446,176 1,2,ss,492,49x,548,0,352,352,446,176}
    refusal values.csv mc.csv
} -result {1 {mc_table.tcl: mc.csv: snm.rsnm at ss has no number}}

test mc-table-habsize-ragged {a habsize row short of its last field} -setup reset -body {
    edit mc.csv {1,2,ss,492,492,548,0,352,352,446,176 1,2,ss,492,492,548,0,352,352,446}
    refusal values.csv mc.csv
} -result {1 {mc_table.tcl: mc.csv:6: 10 fields under 11 columns}}

file delete -force $folder
cleanupTests
