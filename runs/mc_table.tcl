# mean-3σ of habsize mc against signoff's own, as a markdown table
#
# usage: tclsh runs/mc_table.tcl SIGNOFF_VALUES_CSV HABSIZE_MC_CSV ?LIMIT_MV?
# exits 1 where a row differs by more than the limit (1 mV)

package require Tcl 8.6
package require csv

# signoff row -> habsize column
set rows {
    hsnm          snm.hsnm
    rsnm          snm.rsnm
    wsnm          snm.wsnm
    hsnm_0v9      snm.hsnm_0v9
    rsnm_0v9      snm.rsnm_0v9
    wsnm_0v9      snm.wsnm_0v9
    retention_0v6 snm.hsnm_0v6
}

proc fail {message} {
    puts stderr "mc_table.tcl: $message"
    exit 1
}

proc lines {file} {
    if {[catch {open $file r} channel]} {
        fail "$file: cannot read"
    }
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 2} {
        fail "$file: no rows"
    }
    return $lines
}

# signoff's values.csv: row,corner -> mean-3σ, the lower of its two values
proc signoff_values {file} {
    set lines [lines $file]
    if {[::csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
        fail "$file: not a values.csv of signoff"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [::csv::split $line] row where value
        if {![regexp {^(\w+), 3sigma of (\d+) samples$} $where -> corner count]} {
            continue
        }
        if {![string is double -strict $value] || $value != $value} {
            fail "$file: $row at $corner has no number"
        }
        if {![dict exists $values $row,$corner] || $value < [dict get $values $row,$corner]} {
            dict set values $row,$corner $value
        }
        dict set values $row,$corner,count $count
    }
    return $values
}

# habsize's mc-N.csv: column,corner -> list of samples
proc habsize_values {file} {
    set lines [lines $file]
    set header [::csv::split [lindex $lines 0]]
    if {[lrange $header 0 2] ne {sample seed corner} || [lindex [::csv::split [lindex $lines end]] 0] ne "#end"} {
        fail "$file: not a whole table of habsize mc"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end-1] {
        incr number
        set row [::csv::split $line]
        if {[llength $row] != [llength $header]} {
            fail "$file:$number: [llength $row] fields under [llength $header] columns"
        }
        foreach name [lrange $header 3 end] value [lrange $row 3 end] {
            if {![string is double -strict $value] || $value != $value} {
                fail "$file: $name at [lindex $row 2] has no number"
            }
            dict lappend values $name,[lindex $row 2] $value
        }
    }
    return $values
}

proc low {values} {
    set count [llength $values]
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {$mean - 3 * sqrt($sum / ($count - 1))}
}

if {$argc ni {2 3}} {
    fail "usage: tclsh runs/mc_table.tcl SIGNOFF_VALUES_CSV HABSIZE_MC_CSV ?LIMIT_MV?"
}
lassign $argv signoff habsize limit
if {$limit eq {}} {
    set limit 1.0
}
if {![string is double -strict $limit] || $limit != $limit} {
    fail "limit $limit is not a number"
}
set theirs [signoff_values $signoff]
set ours [habsize_values $habsize]

puts "| row | corner | samples | signoff mean-3σ | habsize mean-3σ | difference |"
puts "|---|---|---|---|---|---|"
set worst 0.0
set over 0
foreach {row column} $rows {
    foreach corner {tt ss ff sf fs} {
        if {![dict exists $theirs $row,$corner]} {
            fail "$signoff: no $row at $corner"
        }
        if {![dict exists $ours $column,$corner]} {
            fail "$habsize: no $column at $corner"
        }
        set samples [dict get $ours $column,$corner]
        if {[llength $samples] != [dict get $theirs $row,$corner,count]} {
            fail "$row at $corner: [llength $samples] samples against signoff's [dict get $theirs $row,$corner,count]"
        }
        set a [dict get $theirs $row,$corner]
        set b [low $samples]
        set difference [expr {abs($a - $b)}]
        set worst [expr {max($worst, $difference)}]
        if {$difference > $limit} {
            incr over
        }
        puts [format "| %s | %s | %d | %.4f | %.4f | %.4f |" $row $corner [llength $samples] $a $b $difference]
    }
}
puts ""
puts [format "Largest difference %.4f mV, limit %s mV, %d over." $worst $limit $over]
exit [expr {$over > 0}]
