# worst crossings and limit misses of the crossings study

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root runs crossings_table.tcl]
set cases [file join $root tests cases crossings_table]
set folder [file join [temporaryDirectory] crossings_table]

# crossings.csv is run cr1 and table.md its table; the tests change single
# lines of the copy and read the lines of the table that should move

proc reset {} {
    file delete -force $::folder
    file copy $::cases $::folder
    file delete [file join $::folder table.md]
}

proc write {name text} {
    file mkdir [file dirname [file join $::folder $name]]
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

# figure,corner,temp -> value; {} drops the line
proc set_values {changes} {
    set lines [lines_of crossings.csv]
    dict for {key value} $changes {
        set index [lsearch -glob $lines $key,*]
        if {$index < 0 || [llength [lsearch -all -glob $lines $key,*]] != 1} {
            error "crossings.csv: no single line $key"
        }
        if {$value eq {}} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index $key,$value
        }
    }
    write crossings.csv [join $lines \n]\n
}

# a whole line replaced by the lines given
proc edit {name old args} {
    set lines [lines_of $name]
    set index [lsearch -exact $lines $old]
    if {$index < 0} {
        error "$name: no line $old"
    }
    write $name [join [lreplace $lines $index $index {*}$args] \n]\n
}

# exit status and the table, or the complaint
proc run {args} {
    set here [pwd]
    cd $::folder
    set channel [open |[list [info nameofexecutable] $::script {*}$args 2>@1] r]
    set output [string trimright [read $channel]]
    set status [catch {close $channel}]
    cd $here
    if {!$status && [lindex $args 0] eq "table"} {
        set output [join [lines_of [lindex $args 3]] \n]
    }
    list $status [string map [list $::folder/ {}] $output]
}

proc table {} {
    run table crossings.csv limits.toml out.md
}

# the line of one figure in the first table
proc figure {name} {
    lassign [table] status output
    list $status [lsearch -inline -glob [split $output \n] "| $name |*"]
}

# the lines of one section, without its heading and table head
proc section {title} {
    lassign [table] status output
    set lines [split $output \n]
    set start [lsearch -exact $lines "## $title"]
    set kept {}
    foreach line [lrange $lines $start+2 end] {
        if {[string match "## *" $line]} {
            break
        }
        if {$line ne {} && ![string match "| Figure *" $line] && ![string match "|---*" $line]} {
            lappend kept $line
        }
    }
    list $status $kept
}

proc binding {} {
    section "Crossings past a binding limit"
}

proc stretch {} {
    section "Crossings past a stretch limit, for information"
}

# the whole table of run cr1
test crossings-table-whole {the table of run cr1} -setup reset -body {
    table
} -result [list 0 [string map {table.md out.md} [string trimright [::tcltest::viewFile table.md $cases]]]]

# status, and whether the committed table of run N is the one that its
# committed figures and LIMITS give
proc committed {number limits} {
    global root script
    set name crossings-$number.md
    set here [pwd]
    cd $root
    set out [file join [temporaryDirectory] $name]
    set status [catch {exec [info nameofexecutable] $script table runs/ppn10t/studies/crossings/crossings-$number.csv $limits $out} message]
    cd $here
    set made [::tcltest::viewFile $out]
    file delete $out
    set committed [::tcltest::viewFile [file join $root runs ppn10t studies crossings $name]]
    list $status [string equal [string map [list $out runs/ppn10t/studies/crossings/$name] $made] $committed]
}

test crossings-table-committed {the committed table is the one that the committed figures give} -body {
    committed 1 signoff/ppn10t.limits.toml
} -result {0 1}

test crossings-table-committed-2 {the table of run cr4 is the one that its figures and the project configuration give} -body {
    committed 2 signoff/ppn10t.toml
} -result {0 1}

# a limit from below, just past and on it
test crossings-table-min-past {hsnm 149.99 at tt 27 °C misses} -setup reset -body {
    set_values {snm.hsnm,tt,27 149.99}
    binding
} -result {0 {{| hsnm | 1.2 V | tt 27 °C | 149.99 | ≥ 150, binding | hsnm |} {| droop | 1.2 V | sf 27 °C | 51.8 | ≤ 50, binding at ff, 85 °C | rbl_droop |}}}

test crossings-table-min-on {hsnm 150.00 at tt 27 °C meets} -setup reset -body {
    set_values {snm.hsnm,tt,27 150.00}
    list [binding] [figure hsnm]
} -result {{0 {{| droop | 1.2 V | sf 27 °C | 51.8 | ≤ 50, binding at ff, 85 °C | rbl_droop |}}} {0 {| hsnm | 1.2 V | mV | ≥ 150, binding | lower | 150.00 at tt 27 °C | 150.00 at tt 27 °C to 508.61 at ss 27 °C | 10 of 10 |}}}

# a limit from above, just past and on it
test crossings-table-max-past {tread 1.001 ns at ss 85 °C misses} -setup reset -body {
    set_values {read.tread,ss,85 1.001}
    binding
} -result {0 {{| tread | 1.2 V | ss 85 °C | 1.001 | ≤ 1.0, binding | read_delay, read_delay_nominal |} {| droop | 1.2 V | sf 27 °C | 51.8 | ≤ 50, binding at ff, 85 °C | rbl_droop |}}}

test crossings-table-max-on {tread 1.000 ns at ss 85 °C meets} -setup reset -body {
    set_values {read.tread,ss,85 1.000}
    list [binding] [figure tread]
} -result {{0 {{| droop | 1.2 V | sf 27 °C | 51.8 | ≤ 50, binding at ff, 85 °C | rbl_droop |}}} {0 {| tread | 1.2 V | ns | ≤ 1.0, binding | higher | 1.000 at ss 85 °C | 0.02342 at sf 27 °C to 1.000 at ss 85 °C | 10 of 10 |}}}

test crossings-table-droop-on {droop 50.00 mV at sf 27 °C meets, 50.01 misses} -setup reset -body {
    set_values {droop.droop,sf,27 50.00}
    set on [binding]
    set_values {droop.droop,sf,27 50.01}
    list $on [binding]
} -result {{0 None.} {0 {{| droop | 1.2 V | sf 27 °C | 50.01 | ≤ 50, binding at ff, 85 °C | rbl_droop |}}}}

# stretch limits, printed apart
test crossings-table-stretch {hsnm_0v9 149.99 and tread_0v9 1.001 are information only} -setup reset -body {
    set_values {snm.hsnm_0v9,ff,85 149.99 read.tread_0v9,fs,27 1.001 droop.droop,sf,27 50.00}
    list [binding] [stretch]
} -result {{0 None.} {0 {{| hsnm_0v9 | 0.9 V | ff 85 °C | 149.99 | ≥ 150, stretch | hsnm_0v9 |} {| tread_0v9 | 0.9 V | fs 27 °C | 1.001 | ≤ 1.0, stretch | read_delay_0v9 |}}}}

test crossings-table-stretch-on {hsnm_0v9 150.00 and tread_0v9 1.000 are within} -setup reset -body {
    set_values {snm.hsnm_0v9,ff,85 150.00 read.tread_0v9,fs,27 1.000}
    stretch
} -result {0 None.}

# worst of two unequal values, the lower first and then last
test crossings-table-min-worst-first {hsnm 300 at tt 27 °C, 301 at fs 85 °C} -setup reset -body {
    set_values {snm.hsnm,tt,27 300 snm.hsnm,fs,85 301}
    figure hsnm
} -result {0 {| hsnm | 1.2 V | mV | ≥ 150, binding | lower | 300 at tt 27 °C | 300 at tt 27 °C to 508.61 at ss 27 °C | 10 of 10 |}}

test crossings-table-min-worst-last {hsnm 301 at tt 27 °C, 300 at fs 85 °C} -setup reset -body {
    set_values {snm.hsnm,tt,27 301 snm.hsnm,fs,85 300}
    figure hsnm
} -result {0 {| hsnm | 1.2 V | mV | ≥ 150, binding | lower | 300 at fs 85 °C | 300 at fs 85 °C to 508.61 at ss 27 °C | 10 of 10 |}}

test crossings-table-max-worst-first {tread 0.91 at tt 27 °C, 0.90 at fs 85 °C} -setup reset -body {
    set_values {read.tread,tt,27 0.91 read.tread,fs,85 0.90}
    figure tread
} -result {0 {| tread | 1.2 V | ns | ≤ 1.0, binding | higher | 0.91 at tt 27 °C | 0.02342 at sf 27 °C to 0.91 at tt 27 °C | 10 of 10 |}}

test crossings-table-max-worst-last {tread 0.90 at tt 27 °C, 0.91 at fs 85 °C} -setup reset -body {
    set_values {read.tread,tt,27 0.90 read.tread,fs,85 0.91}
    figure tread
} -result {0 {| tread | 1.2 V | ns | ≤ 1.0, binding | higher | 0.91 at fs 85 °C | 0.02342 at sf 27 °C to 0.91 at fs 85 °C | 10 of 10 |}}

test crossings-table-low-worst {vtrip, unbounded, lower the worse, in both orders} -setup reset -body {
    set_values {write_trip.vtrip,tt,27 200 write_trip.vtrip,fs,85 201}
    set first [figure vtrip]
    set_values {write_trip.vtrip,tt,27 201 write_trip.vtrip,fs,85 200}
    list $first [figure vtrip]
} -result {{0 {| vtrip | 1.2 V | mV | none | lower | 200 at tt 27 °C | 200 at tt 27 °C to 460.64 at sf 27 °C | 10 of 10 |}} {0 {| vtrip | 1.2 V | mV | none | lower | 200 at fs 85 °C | 200 at fs 85 °C to 460.64 at sf 27 °C | 10 of 10 |}}}

test crossings-table-high-worst {droop_vss, unbounded, higher the worse, in both orders} -setup reset -body {
    set_values {write_read.droop_vss,tt,27 61 write_read.droop_vss,fs,85 60}
    set first [figure droop_vss]
    set_values {write_read.droop_vss,tt,27 60 write_read.droop_vss,fs,85 61}
    list $first [figure droop_vss]
} -result {{0 {| droop_vss | 1.2 V | mV | none | higher | 61 at tt 27 °C | 12.145 at ff 27 °C to 61 at tt 27 °C | 10 of 10 |}} {0 {| droop_vss | 1.2 V | mV | none | higher | 61 at fs 85 °C | 12.145 at ff 27 °C to 61 at fs 85 °C | 10 of 10 |}}}

test crossings-table-not-ranked {crbl has both ends and no worst, in both orders} -setup reset -body {
    set_values {droop.crbl,tt,27 10 droop.crbl,fs,85 20}
    set first [figure crbl]
    set_values {droop.crbl,tt,27 20 droop.crbl,fs,85 10}
    list $first [figure crbl]
} -result {{0 {| crbl | 1.2 V | fF | none | not clear | not ranked | 10 at tt 27 °C to 20 at fs 85 °C | 10 of 10 |}} {0 {| crbl | 1.2 V | fF | none | not clear | not ranked | 10 at fs 85 °C to 20 at tt 27 °C | 10 of 10 |}}}

test crossings-table-tie {two crossings at the worst value are both named} -setup reset -body {
    set_values {snm.hsnm,tt,27 300 snm.hsnm,fs,85 300.0}
    figure hsnm
} -result {0 {| hsnm | 1.2 V | mV | ≥ 150, binding | lower | 300 at tt 27 °C, fs 85 °C | 300 at tt 27 °C, fs 85 °C to 508.61 at ss 27 °C | 10 of 10 |}}

# the rail line
test crossings-table-rail {a worst write figure on the rail line is an upper bound} -setup reset -body {
    set_values {snm.wsnm_at_rail,sf,85 1}
    list [figure wsnm] [figure wsnm_at_rail]
} -result {{0 {| wsnm | 1.2 V | mV | ≥ 150, binding | lower | ≤ 462.97 at sf 85 °C | ≤ 462.97 at sf 85 °C to ≤ 518.15 at fs 27 °C | 10 of 10 |}} {0 {| wsnm_at_rail | 1.2 V | - | none | not ranked | not ranked | 1 at sf 85 °C, fs 27 °C, 0 elsewhere | 10 of 10 |}}}

test crossings-table-rail-garbled {a rail mark other than 0 or 1 fails} -setup reset -body {
    set_values {snm.wsnm_at_rail,sf,85 0.5}
    table
} -result {1 {crossings_table.tcl: crossings.csv: snm.wsnm_at_rail is not 0 or 1 at every crossing}}

# crossings without a figure
test crossings-table-failed {a failed read at 1.2 V is named, and misses} -setup reset -body {
    set_values {read.tread,fs,27 failed}
    list [figure tread] [binding]
} -result {{0 {| tread | 1.2 V | ns | ≤ 1.0, binding | higher | failed at fs 27 °C | 0.02342 at sf 27 °C to 0.05767 at fs 85 °C | 9 of 10 (failed at fs 27 °C) |}} {0 {{| tread | 1.2 V | fs 27 °C | failed | ≤ 1.0, binding | read_delay, read_delay_nominal |} {| droop | 1.2 V | sf 27 °C | 51.8 | ≤ 50, binding at ff, 85 °C | rbl_droop |}}}}

test crossings-table-missing {a figure left out, and one written as missing} -setup reset -body {
    set_values {snm.wsnm,ss,85 {} snm.wsnm_0v9,tt,27 missing}
    list [figure wsnm] [figure wsnm_0v9] [stretch]
} -result {{0 {| wsnm | 1.2 V | mV | ≥ 150, binding | lower | missing at ss 85 °C | 462.97 at sf 85 °C to ≤ 518.15 at fs 27 °C | 9 of 10 (missing at ss 85 °C) |}} {0 {| wsnm_0v9 | 0.9 V | mV | ≥ 150, stretch | lower | missing at tt 27 °C | 391.88 at sf 85 °C to ≤ 445.64 at ff 27 °C | 9 of 10 (missing at tt 27 °C) |}} {0 {{| wsnm_0v9 | 0.9 V | tt 27 °C | missing | ≥ 150, stretch | wsnm_0v9 |}}}}

test crossings-table-none-measured {a figure failed at every crossing} -setup reset -body {
    foreach corner {tt ss ff sf fs} {
        foreach temp {27 85} {
            set_values [list write_trip.vtrip_0v9,$corner,$temp failed]
        }
    }
    lindex [figure vtrip_0v9] 1
} -result {| vtrip_0v9 | 0.9 V | mV | none | lower | failed at tt 27 °C, failed at tt 85 °C, failed at ss 27 °C, failed at ss 85 °C, failed at ff 27 °C, failed at ff 85 °C, failed at sf 27 °C, failed at sf 85 °C, failed at fs 27 °C, failed at fs 85 °C | none measured | 0 of 10 (failed at tt 27 °C, failed at tt 85 °C, failed at ss 27 °C, failed at ss 85 °C, failed at ff 27 °C, failed at ff 85 °C, failed at sf 27 °C, failed at sf 85 °C, failed at fs 27 °C, failed at fs 85 °C) |}

# bad figures
test crossings-table-missing-file {no figures file, and no limits file} -setup reset -body {
    list [run table none.csv limits.toml out.md] [run table crossings.csv none.toml out.md] [file exists [file join $folder out.md]]
} -result {{1 {crossings_table.tcl: none.csv: cannot read}} {1 {crossings_table.tcl: none.toml: cannot read}} 0}

test crossings-table-empty {a file with its header alone} -setup reset -body {
    write crossings.csv figure,corner,temp,value\n
    table
} -result {1 {crossings_table.tcl: crossings.csv: no rows}}

test crossings-table-garbled-line {a line short of its last field} -setup reset -body {
    edit crossings.csv snm.hsnm,tt,27,492.41 snm.hsnm,tt,27
    table
} -result {1 {crossings_table.tcl: crossings.csv:74: 3 fields under 4 columns}}

test crossings-table-garbled-value {a value that is no figure} -setup reset -body {
    set_values {snm.rsnm,tt,27 49x.41}
    table
} -result {1 {crossings_table.tcl: crossings.csv:75: 49x.41 is not a figure}}

test crossings-table-missing-column {a header without temp} -setup reset -body {
    edit crossings.csv figure,corner,temp,value figure,corner,degrees,value
    table
} -result {1 {crossings_table.tcl: crossings.csv: no column temp}}

test crossings-table-unknown-figure {a figure the table does not know} -setup reset -body {
    edit crossings.csv snm.hsnm,tt,27,492.41 snm.hsnm,tt,27,492.41 snm.hsnm_0v7,tt,27,300
    table
} -result {1 {crossings_table.tcl: crossings.csv:75: unknown figure snm.hsnm_0v7}}

test crossings-table-unknown-crossing {a corner and a temperature outside the study} -setup reset -body {
    edit crossings.csv snm.hsnm,tt,27,492.41 snm.hsnm,tf,27,492.41
    set corner [table]
    reset
    edit crossings.csv snm.hsnm,tt,27,492.41 snm.hsnm,tt,25,492.41
    list $corner [table]
} -result {{1 {crossings_table.tcl: crossings.csv:74: unknown corner tf}} {1 {crossings_table.tcl: crossings.csv:74: unknown temperature 25}}}

test crossings-table-twice {a crossing given twice, as 85 and 85.0} -setup reset -body {
    edit crossings.csv snm.hsnm,tt,85,467.2 snm.hsnm,tt,85,467.2 snm.hsnm,tt,85.0,467.2
    table
} -result {1 {crossings_table.tcl: crossings.csv:84: snm.hsnm at tt and 85 °C given twice}}

# bad limits
test crossings-table-unbounded {a binding figure whose rows are gone} -setup reset -body {
    edit limits.toml {figure = "snm.hsnm"} {figure = "snm.hsnm_other"}
    table
} -result {1 {crossings_table.tcl: limits.toml: no row bounds snm.hsnm}}

test crossings-table-bounded {a limit on a figure that the table takes as unbounded} -setup reset -body {
    edit limits.toml {figure = "ppn10t.area_um2"} {figure = "write_trip.vtrip"}
    table
} -result {1 {crossings_table.tcl: limits.toml: write_trip.vtrip is bounded there, and the table takes it as unbounded}}

test crossings-table-disagree {two rows of one figure with different limits} -setup reset -body {
    set lines [lines_of limits.toml]
    set index [lsearch -exact $lines {name = "wsnm_nominal"}]
    lset lines [lsearch -start $index -exact $lines {min = 150}] {min = 160}
    write limits.toml [join $lines \n]\n
    table
} -result {1 {crossings_table.tcl: limits.toml: rows of snm.wsnm disagree on the limit}}

test crossings-table-limit-read {a limit is read, not typed} -setup reset -body {
    set lines [lines_of limits.toml]
    foreach name {hsnm hsnm_0v9} {
        set index [lsearch -exact $lines "name = \"$name\""]
        lset lines [lsearch -start $index -exact $lines {min = 150}] {min = 500}
    }
    write limits.toml [join $lines \n]\n
    lassign [binding] status lines
    list $status [llength $lines] [lindex $lines 0]
} -result {0 10 {| hsnm | 1.2 V | tt 27 °C | 492.41 | ≥ 500, binding | hsnm |}}

test crossings-table-limits-garbled {a limits line that is no TOML of the configuration} -setup reset -body {
    edit limits.toml {min = 150} {min == 150}
    lindex [table] 0
} -result 1

# the project configuration: its own droop row at sf, the limits included
proc configure {{include included.toml}} {
    file rename [file join $::folder limits.toml] [file join $::folder included.toml]
    write limits.toml [join [list "include = \"$include\"" {} {[[spec]]} {name = "rbl_droop_sf"} \
        {figure = "droop.droop"} {max = 50} {corners = ["sf"]} {at = {temp = [27, 85]}} {samples = 40}] \n]\n
}

test crossings-table-config {the droop row of the configuration beside the included one} -setup reset -body {
    configure
    figure droop
} -result {0 {| droop | 1.2 V | mV | ≤ 50, binding at ff, 85 °C (rbl_droop); sf, 27 °C, 85 °C (rbl_droop_sf) | higher | 51.8 at sf 27 °C | 24.842 at ss 27 °C to 51.8 at sf 27 °C | 10 of 10 |}}

test crossings-table-config-past {droop 50.01 mV at sf 85 °C misses, 50.00 at sf 27 °C meets} -setup reset -body {
    configure
    set_values {droop.droop,sf,27 50.00 droop.droop,sf,85 50.01}
    binding
} -result {0 {{| droop | 1.2 V | sf 85 °C | 50.01 | ≤ 50, binding at ff, 85 °C (rbl_droop); sf, 27 °C, 85 °C (rbl_droop_sf) | rbl_droop, rbl_droop_sf |}}}

test crossings-table-config-missing {an include that names no file} -setup reset -body {
    configure none.toml
    list [table] [file exists [file join $folder out.md]]
} -result {{1 {crossings_table.tcl: none.toml: cannot read}} 0}

test crossings-table-config-garbled {a garbled line in the included limits} -setup reset -body {
    configure
    edit included.toml {min = 150} {min == 150}
    list [table] [file exists [file join $folder out.md]]
} -result {{1 {crossings_table.tcl: included.toml:39: unreadable value}} 0}

test crossings-table-usage {the wrong number of arguments} -setup reset -body {
    list [run table crossings.csv limits.toml] [run collect x]
} -result {{1 {crossings_table.tcl: usage: tclsh runs/crossings_table.tcl collect RUN_FOLDER CSV | table CSV LIMITS MARKDOWN}} {1 {crossings_table.tcl: usage: tclsh runs/crossings_table.tcl collect RUN_FOLDER CSV | table CSV LIMITS MARKDOWN}}}

# the run folders of signoff sim to the figures file
proc run_folder {} {
    set base sim/spec
    write $base/snm/tt_temp_27.0/post.log "hsnm = 480.00\nrsnm = 480.00\nwsnm = 500.00\nwsnm_at_rail = 0\nhsnm_0v9 = 350.00\nrsnm_0v9 = 350.00\nwsnm_0v9 = failed\nwsnm_0v9: a reason\nhsnm_0v6 = 170.00\n"
    write $base/snm/tt_temp_27.0/run.log "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    write $base/read/tt_temp_85.0/run.log "tread = 3.5070000000e-02\ntread_0v9 = failed\nread bench: RBL does not fall to VDD - 50 mV at 0.9 V\n"
    write $base/write_trip/ss_temp_27.0/run.log "vtrip               =  3.696464e+02\n"
}

test crossings-table-collect {figures, failed and missing ones from the run logs} -setup reset -body {
    run_folder
    lassign [run collect sim figures.csv] status output
    list $status $output [lines_of figures.csv]
} -result {0 {} {figure,corner,temp,value snm.hsnm,tt,27,480 snm.rsnm,tt,27,480 snm.wsnm,tt,27,500 snm.wsnm_at_rail,tt,27,0 snm.hsnm_0v9,tt,27,350 snm.rsnm_0v9,tt,27,350 snm.wsnm_0v9,tt,27,failed snm.wsnm_0v9_at_rail,tt,27,missing snm.hsnm_0v6,tt,27,170 write_trip.vtrip,ss,27,369.65 write_trip.vtrip_0v9,ss,27,missing read.tread,tt,85,0.03507 read.tread_0v9,tt,85,failed}}

test crossings-table-collect-garbled {a garbled figure in a run log} -setup reset -body {
    run_folder
    write sim/spec/read/tt_temp_85.0/run.log "tread = 3.5o7e-02\n"
    list [run collect sim figures.csv] [file exists [file join $folder figures.csv]]
} -result {{1 {crossings_table.tcl: sim/spec/read/tt_temp_85.0/run.log: tread = 3.5o7e-02}} 0}

test crossings-table-collect-twice {a figure printed twice} -setup reset -body {
    run_folder
    write sim/spec/read/tt_temp_85.0/run.log "tread = 0.035\ntread = 0.036\n"
    run collect sim figures.csv
} -result {1 {crossings_table.tcl: sim/spec/read/tt_temp_85.0/run.log: tread printed twice}}

test crossings-table-collect-sample {a folder of a mismatch sample} -setup reset -body {
    run_folder
    write sim/spec/read/tt_sample_1/run.log "tread = 0.035\n"
    run collect sim figures.csv
} -result {1 {crossings_table.tcl: sim/spec/read/tt_sample_1: not a run of one corner and temperature}}

test crossings-table-collect-empty {a folder without runs} -setup reset -body {
    file mkdir [file join $folder sim spec]
    run collect sim figures.csv
} -result {1 {crossings_table.tcl: sim/spec: no runs}}

file delete -force $folder
cleanupTests
