# worst crossing of each figure of the crossings study, as markdown
#
# usage: tclsh runs/crossings_table.tcl collect RUN_FOLDER CSV
#        tclsh runs/crossings_table.tcl table CSV LIMITS MARKDOWN

package require Tcl 8.6
package require csv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root habsize]
package require habsize::config

# figure -> unit and worse end: limit (the limits file bounds it), low, high,
# none (no clear sense) or flag (1 where the write square is on the rail line)
set figures {
    snm.hsnm                    {mV limit}
    snm.rsnm                    {mV limit}
    snm.wsnm                    {mV limit}
    snm.wsnm_at_rail            {- flag}
    snm.hsnm_0v9                {mV limit}
    snm.rsnm_0v9                {mV limit}
    snm.wsnm_0v9                {mV limit}
    snm.wsnm_0v9_at_rail        {- flag}
    snm.hsnm_0v6                {mV limit}
    write_trip.vtrip            {mV low}
    write_trip.vtrip_0v9        {mV low}
    read.tread                  {ns limit}
    read.tread_0v9              {ns limit}
    droop.droop                 {mV limit}
    droop.droop_0v9             {mV limit}
    droop.crbl                  {fF none}
    write_read.q_wl_fall_vss    {mV low}
    write_read.vx_read_vss      {mV high}
    write_read.droop_vss        {mV high}
    write_read.q_wl_fall_input  {mV low}
    write_read.vx_read_input    {mV high}
    write_read.droop_input      {mV high}
    write_read.q_wl_fall_output {mV low}
    write_read.vx_read_output   {mV high}
    write_read.droop_output     {mV high}
}
set rail_flags {snm.wsnm snm.wsnm_at_rail snm.wsnm_0v9 snm.wsnm_0v9_at_rail}
set temps {27 85}
set columns {figure corner temp value}

proc fail {message} {
    puts stderr "crossings_table.tcl: $message"
    exit 1
}

proc text_of {file} {
    if {[catch {open $file r} channel]} {
        fail "$file: cannot read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# written beside its place and renamed, so a failure leaves no file behind
proc write_file {file text} {
    if {[catch {
        set channel [open $file.part w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $file.part $file
    } message]} {
        fail "$file: $message"
    }
}

proc number {value} {
    expr {[string is double -strict $value] && $value == $value}
}

# figures of one run folder, name -> value, failed or missing
proc printed {run names} {
    set values [dict create]
    foreach log {run.log post.log} {
        set file [file join $run $log]
        if {![file exists $file]} {
            continue
        }
        foreach line [split [text_of $file] \n] {
            if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $names} {
                continue
            }
            if {[dict exists $values $name]} {
                fail "$file: $name printed twice"
            }
            if {$value ne "failed"} {
                if {![number $value]} {
                    fail "$file: $line"
                }
                set value [format %.5g $value]
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            dict set values $name missing
        }
    }
    return $values
}

# signoff sim's run folders to figure,corner,temp,value lines
proc collect {folder out} {
    set benches [dict create]
    foreach figure [dict keys $::figures] {
        lassign [split $figure .] bench name
        dict lappend benches $bench $name
    }
    set lines [list [join $::columns ,]]
    dict for {bench names} $benches {
        foreach run [lsort -dictionary [glob -nocomplain -types d -directory [file join $folder spec $bench] *]] {
            if {![regexp {^([a-z]+)_temp_([0-9]+(?:\.[0-9]*)?)$} [file tail $run] -> corner temp]} {
                fail "$run: not a run of one corner and temperature"
            }
            set values [printed $run $names]
            foreach name $names {
                lappend lines [join [list $bench.$name $corner [format %g $temp] [dict get $values $name]] ,]
            }
        }
    }
    if {[llength $lines] == 1} {
        fail "[file join $folder spec]: no runs"
    }
    write_file $out [join $lines \n]\n
}

# the study's figures: figure -> {corner temp} -> value, failed or missing
proc study {file corners} {
    set lines [split [string trimright [text_of $file] \n] \n]
    if {[llength $lines] < 2} {
        fail "$file: no rows"
    }
    set header [::csv::split [lindex $lines 0]]
    foreach column $::columns {
        if {$column ni $header} {
            fail "$file: no column $column"
        }
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split $line]
        if {[llength $fields] != [llength $header]} {
            fail "$file:$number: [llength $fields] fields under [llength $header] columns"
        }
        set row [dict create]
        foreach column $header field $fields {
            dict set row $column $field
        }
        foreach column $::columns {
            set $column [dict get $row $column]
        }
        if {![dict exists $::figures $figure]} {
            fail "$file:$number: unknown figure $figure"
        }
        if {$corner ni $corners} {
            fail "$file:$number: unknown corner $corner"
        }
        if {![number $temp] || [set temp [lsearch -inline -exact -real $::temps $temp]] eq {}} {
            fail "$file:$number: unknown temperature [dict get $row temp]"
        }
        if {$value ni {failed missing} && ![number $value]} {
            fail "$file:$number: $value is not a figure"
        }
        if {[dict exists $values $figure [list $corner $temp]]} {
            fail "$file:$number: $figure at $corner and $temp °C given twice"
        }
        dict set values $figure [list $corner $temp] $value
    }
    return $values
}

# corners of the limits file, and the bound of each figure that it bounds:
# figure -> sense (min or max), limit, binding (0 where only stretch rows
# bound it), rows, and the corners and temperatures where its rows sit.
# The file may be the project configuration, whose includes are read from the
# working folder as signoff reads them.
proc limits {file} {
    if {[catch {::habsize::config::entries {} $file {}} entries]} {
        fail $entries
    }
    set corners {}
    set found [dict create]
    foreach {table entry where} $entries {
        if {$table eq "corner"} {
            lappend corners [dict get $entry name]
        }
        if {$table ne "spec" || !([dict exists $entry min] || [dict exists $entry max])} {
            continue
        }
        if {[dict exists $entry min] && [dict exists $entry max]} {
            fail "$file: row [dict get $entry name] is bounded from below and from above"
        }
        dict lappend found [dict get $entry figure] $entry
    }
    if {$corners eq {}} {
        fail "$file: no corners"
    }

    set bounds [dict create]
    dict for {figure rows} $found {
        set bound {}
        set binding 0
        set names {}
        set scopes [dict create]
        foreach row $rows {
            set sense [expr {[dict exists $row min] ? "min" : "max"}]
            if {$bound ne {} && ([lindex $bound 0] ne $sense || [lindex $bound 1] != [dict get $row $sense])} {
                fail "$file: rows of $figure disagree on the limit"
            }
            set bound [list $sense [dict get $row $sense]]
            if {![dict exists $row stretch] || ![dict get $row stretch]} {
                set binding 1
            }
            lappend names [dict get $row name]

            # a row narrower than every corner at 27 °C
            set scope {}
            if {[dict exists $row corners] && [lsort [dict get $row corners]] ne [lsort $corners]} {
                lappend scope {*}[dict get $row corners]
            }
            if {[dict exists $row at temp]} {
                lappend scope {*}[lmap temp [dict get $row at temp] {string cat $temp " °C"}]
            }
            dict lappend scopes [join $scope ", "] [dict get $row name]
        }

        # rows that sit apart, each reach named by its rows
        set reach [lindex [dict keys $scopes] 0]
        if {[dict size $scopes] > 1} {
            set reach [join [lmap {scope rows} $scopes {
                string cat [expr {$scope eq {} ? "every corner" : $scope}] " (" [join $rows ", "] ")"
            }] "; "]
        }
        dict set bounds $figure [dict create sense [lindex $bound 0] limit [lindex $bound 1] \
            binding $binding rows $names scope $reach]
    }
    return [list $corners $bounds]
}

proc supply {figure} {
    if {[regexp {_0v([0-9])} $figure -> tenths]} {
        return "0.$tenths V"
    }
    return "1.2 V"
}

proc place {crossing} {
    lassign $crossing corner temp
    return "$corner $temp °C"
}

# a write figure whose square is on the rail line is an upper bound
proc shown {values figure crossing} {
    set value [dict get $values $figure $crossing]
    if {[number $value] && [dict exists $::rail_flags $figure]
            && [dict get $values [dict get $::rail_flags $figure] $crossing] eq "1"} {
        return "≤ $value"
    }
    return $value
}

# a crossing without a figure misses its limit
proc past {value sense limit} {
    if {$value in {failed missing}} {
        return 1
    }
    expr {$sense eq "min" ? $value < $limit : $value > $limit}
}

proc table {in limitsfile out} {
    lassign [limits $limitsfile] corners bounds
    set values [study $in $corners]
    set crossings {}
    foreach corner $corners {
        foreach temp $::temps {
            lappend crossings [list $corner $temp]
        }
    }
    foreach figure [dict keys $::figures] {
        foreach crossing $crossings {
            if {![dict exists $values $figure $crossing]} {
                dict set values $figure $crossing missing
            }
        }
    }

    set lines [list "*Generated by `tclsh runs/crossings_table.tcl table $in $limitsfile $out` from the study's figures and the limits. Do not edit.*" {}]
    lappend lines "Nominal devices at [join $corners {, }] and at [join $::temps { and }] °C. A binding row judges mean-3σ or every sample of its mismatch runs, so a nominal figure that meets its limit here is no claim that the row is met there. A write figure marked ≤ is the square on the rail line, an upper bound." {}
    lappend lines "| Figure | Supply | Unit | Limit | Worse end | Worst | Range | Measured |" "|---|---|---|---|---|---|---|---|"
    set misses {binding {} stretch {}}
    dict for {figure entry} $::figures {
        lassign $entry unit worse
        set bounded [dict exists $bounds $figure]
        if {$bounded && $worse ne "limit"} {
            fail "$limitsfile: $figure is bounded there, and the table takes it as unbounded"
        }
        if {!$bounded && $worse eq "limit"} {
            fail "$limitsfile: no row bounds $figure"
        }
        set limit none
        if {$bounded} {
            set bound [dict get $bounds $figure]
            set sense [dict get $bound sense]
            set kind [expr {[dict get $bound binding] ? "binding" : "stretch"}]
            set worse [expr {$sense eq "min" ? "low" : "high"}]
            set limit "[expr {$sense eq "min" ? "≥" : "≤"}] [dict get $bound limit], $kind"
            if {[dict get $bound scope] ne {}} {
                append limit " at [dict get $bound scope]"
            }
        }

        # measured crossings by value, and those without a figure
        set measured {}
        set unmeasured {}
        foreach crossing $crossings {
            set value [dict get $values $figure $crossing]
            if {$value in {failed missing}} {
                lappend unmeasured "$value at [place $crossing]"
            } else {
                lappend measured [list $value $crossing]
            }
            if {$bounded && [past $value $sense [dict get $bound limit]]} {
                dict lappend misses $kind \
                    [list $figure $crossing [shown $values $figure $crossing] $limit [join [dict get $bound rows] ", "]]
            }
        }
        set count "[llength $measured] of [llength $crossings]"
        if {$unmeasured ne {}} {
            append count " ([join $unmeasured {, }])"
        }

        # each end with every crossing that reaches it
        set range "none measured"
        set worst "none measured"
        if {$measured ne {}} {
            set measured [lsort -real -index 0 $measured]
            set ends {}
            foreach end [list [lindex $measured 0 0] [lindex $measured end 0]] {
                set at [lmap pair $measured {expr {[lindex $pair 0] == $end ? [place [lindex $pair 1]] : [continue]}}]
                set crossing [lindex [lsearch -inline -exact -real -index 0 $measured $end] 1]
                if {[llength $at] == [llength $crossings]} {
                    set at [list {every crossing}]
                }
                lappend ends "[shown $values $figure $crossing] at [join $at {, }]"
            }
            lassign $ends low high
            set range [expr {$low eq $high ? $low : "$low to $high"}]
            switch -- $worse {
                low {set worst $low}
                high {set worst $high}
                flag {
                    # the fewer of the two named
                    set worst "not ranked"
                    set ones [lmap pair $measured {expr {[lindex $pair 0] == 1 ? [place [lindex $pair 1]] : [continue]}}]
                    set zeros [lmap pair $measured {expr {[lindex $pair 0] == 0 ? [place [lindex $pair 1]] : [continue]}}]
                    if {[llength $ones] + [llength $zeros] != [llength $measured]} {
                        fail "$in: $figure is not 0 or 1 at every crossing"
                    }
                    if {$zeros eq {} || $ones eq {}} {
                        set range "[expr {$ones eq {}  ? 0 : 1}] at every measured crossing"
                    } elseif {[llength $ones] <= [llength $zeros]} {
                        set range "1 at [join $ones {, }], 0 elsewhere"
                    } else {
                        set range "0 at [join $zeros {, }], 1 elsewhere"
                    }
                }
                default {set worst "not ranked"}
            }
        }
        if {$unmeasured ne {} && $worse in {low high}} {
            set worst [join $unmeasured ", "]
        }
        set end [dict get {low lower high higher none {not clear} flag {not ranked}} $worse]
        lappend lines "| [lindex [split $figure .] 1] | [supply $figure] | $unit | $limit | $end | $worst | $range | $count |"
    }

    foreach {kind title} {
        binding "Crossings past a binding limit"
        stretch "Crossings past a stretch limit, for information"
    } {
        lappend lines {} "## $title" {}
        if {[dict get $misses $kind] eq {}} {
            lappend lines None.
            continue
        }
        lappend lines "| Figure | Supply | Crossing | Value | Limit | Rows |" "|---|---|---|---|---|---|"
        foreach miss [dict get $misses $kind] {
            lassign $miss figure crossing value limit rows
            lappend lines "| [lindex [split $figure .] 1] | [supply $figure] | [place $crossing] | $value | $limit | $rows |"
        }
    }
    write_file $out [join $lines \n]\n
}

set usage "usage: tclsh runs/crossings_table.tcl collect RUN_FOLDER CSV | table CSV LIMITS MARKDOWN"
switch -- [lindex $argv 0] {
    collect {
        if {$argc != 3} {
            fail $usage
        }
        collect {*}[lrange $argv 1 end]
    }
    table {
        if {$argc != 4} {
            fail $usage
        }
        table {*}[lrange $argv 1 end]
    }
    default {
        fail $usage
    }
}
