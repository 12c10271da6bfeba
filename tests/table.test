# result tables: CSV files, statistics and worst corners

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root habsize]
package require habsize::table
set cases [file join $root tests cases table]

# scratch files outside the repository
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] habsize-table-[pid]]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    file join $::cases $name
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] [string map [list $::cases/ {} $::scratch/ {}] $message]]
}

proc slurp {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# stats rounded for comparison
proc rounded {stats} {
    dict map {name value} $stats {format %.7f $value}
}

# written tables
test table-write-text {header, rows and the #end row} -body {
    set file [file join $scratch write.csv]
    ::habsize::table::write $file {sample seed corner snm.hsnm} {{0 1 tt 471.03} {1 2 tt 470.5}}
    slurp $file
} -result "sample,seed,corner,snm.hsnm\n0,1,tt,471.03\n1,2,tt,470.5\n#end,2\n"

test table-write-read-back {quoted fields read back as written} -body {
    set file [file join $scratch quoted.csv]
    set rows [list {1 {not drawn} {a, b}} [list 2 {say "hi"} {}]]
    ::habsize::table::write $file {point note text} $rows
    expr {[::habsize::table::read $file] eq [list {point note text} $rows]}
} -result 1

test table-write-no-rows {a table of no rows} -body {
    set file [file join $scratch empty_table.csv]
    ::habsize::table::write $file {sample corner} {}
    list [slurp $file] [::habsize::table::read $file]
} -result [list "sample,corner\n#end,0\n" {{sample corner} {}}]

test table-write-ragged {a short row is refused and the old file stays} -body {
    set file [file join $scratch ragged.csv]
    spit $file old
    list [failure {::habsize::table::write $file {sample seed corner} {{0 1 tt} {1 2}}}] [slurp $file]
} -result {{{HABSIZE TABLE} {ragged.csv: a row of 2 fields under 3 columns}} old}

test table-write-replaces {a second table replaces the first, no temporary left} -body {
    set folder [file join $scratch replace]
    set file [file join $folder mc-1.csv]
    ::habsize::table::write $file {sample corner} {{0 tt}}
    ::habsize::table::write $file {sample corner} {{0 ss} {1 ss}}
    list [::habsize::table::read $file] [lsort [glob -nocomplain -tails -directory $folder * .*]]
} -result {{{sample corner} {{0 ss} {1 ss}}} {. .. mc-1.csv}}

# tables read
test table-read-good {committed case} -body {
    ::habsize::table::read [case good.csv]
} -result {{sample seed corner snm.hsnm snm.wsnm} {{0 1 tt 471.03 528.15} {1 2 tt 470.5 527.9} {0 1 ss 455.25 540.1}}}

test table-read-no-rows {header and #end,0} -body {
    ::habsize::table::read [case no_rows.csv]
} -result {{sample seed corner snm.hsnm} {}}

test table-read-missing {a file that does not exist} -body {
    failure {::habsize::table::read [case nosuch.csv]}
} -result {{HABSIZE TABLE} {nosuch.csv: cannot read}}

test table-read-empty {no bytes, or only blanks} -body {
    list [failure {::habsize::table::read [case empty.csv]}] [failure {::habsize::table::read [case blank.csv]}]
} -result {{{HABSIZE TABLE} {empty.csv: empty}} {{HABSIZE TABLE} {blank.csv: empty}}}

test table-read-ragged {a row short of a field} -body {
    failure {::habsize::table::read [case ragged.csv]}
} -result {{HABSIZE TABLE} {ragged.csv:3: 3 fields under 4 columns}}

test table-read-blank-row {an empty line between rows} -body {
    failure {::habsize::table::read [case blank_row.csv]}
} -result {{HABSIZE TABLE} {blank_row.csv:3: 0 fields under 4 columns}}

test table-read-header-one-column {a header of one column} -body {
    failure {::habsize::table::read [case one_column.csv]}
} -result {{HABSIZE TABLE} {one_column.csv: garbled header}}

test table-read-header-twice {a column named twice} -body {
    failure {::habsize::table::read [case header_twice.csv]}
} -result {{HABSIZE TABLE} {header_twice.csv: garbled header}}

test table-read-header-empty-name {a column without a name} -body {
    failure {::habsize::table::read [case header_empty_name.csv]}
} -result {{HABSIZE TABLE} {header_empty_name.csv: garbled header}}

# the csv package drops an unmatched quote, so these lines need a check of their own
test table-read-stray-quote {an unmatched quote in the header and in a row} -body {
    list [lindex [failure {::habsize::table::read [case header_quote.csv]}] 0] \
        [lindex [failure {::habsize::table::read [case row_quote.csv]}] 0]
} -result {{HABSIZE TABLE} {HABSIZE TABLE}}

test table-read-no-end {the last line is a row} -body {
    failure {::habsize::table::read [case no_end.csv]}
} -result {{HABSIZE TABLE} {no_end.csv: cut short, no #end row}}

test table-read-unended {the #end row without its newline} -body {
    failure {::habsize::table::read [case unended.csv]}
} -result {{HABSIZE TABLE} {unended.csv: cut short, the last line is not ended}}

test table-read-end-count {#end counts one row more than the file holds} -body {
    failure {::habsize::table::read [case end_count.csv]}
} -result {{HABSIZE TABLE} {end_count.csv: #end counts 3 rows, the file holds 2}}

test table-read-end-garbled {#end without a count, and with a word} -body {
    list [failure {::habsize::table::read [case end_bare.csv]}] [failure {::habsize::table::read [case end_word.csv]}]
} -result {{{HABSIZE TABLE} {end_bare.csv: #end counts  rows, the file holds 2}} {{HABSIZE TABLE} {end_word.csv: #end counts two rows, the file holds 2}}}

test table-read-cut-anywhere {every cut of a good table is refused} -body {
    set text [slurp [case good.csv]]
    set file [file join $scratch cut.csv]
    set accepted {}
    for {set length 0} {$length < [string length $text]} {incr length} {
        spit $file [string range $text 0 $length-1]
        if {![catch {::habsize::table::read $file}]} {
            lappend accepted $length
        }
    }
    spit $file $text
    list [string length $text] $accepted [llength [lindex [::habsize::table::read $file] 1]]
} -result {104 {} 3}

# statistics
# 1 2 3 4 5: mean 3, squares 4 1 0 1 4 = 10, sigma sqrt(10/4) = 1.5811388,
# mean-3 sigma = 3 - 4.7434165 = -1.7434165, mean+3 sigma = 7.7434165
test table-stats-hand {mean, sample sigma and 3 sigma bounds of 1 to 5} -body {
    rounded [::habsize::table::stats {1 2 3 4 5}]
} -result {count 5.0000000 mean 3.0000000 sigma 1.5811388 low -1.7434165 high 7.7434165}

# 450 452: mean 451, sigma sqrt(2/1) = 1.4142136, 451 -/+ 4.2426407
test table-stats-two {two values, the fewest allowed} -body {
    rounded [::habsize::table::stats {450 452}]
} -result {count 2.0000000 mean 451.0000000 sigma 1.4142136 low 446.7573593 high 455.2426407}

test table-stats-one {one value, and none} -body {
    list [failure {::habsize::table::stats {450}}] [failure {::habsize::table::stats {}}]
} -result {{{HABSIZE TABLE} {1 values, a sigma needs at least 2}} {{HABSIZE TABLE} {0 values, a sigma needs at least 2}}}

test table-stats-equal {equal values, no spread} -body {
    rounded [::habsize::table::stats {471.03 471.03 471.03}]
} -result {count 3.0000000 mean 471.0300000 sigma 0.0000000 low 471.0300000 high 471.0300000}

test table-stats-not-number {a word, an empty value and a garbled number} -body {
    lmap bad {failed {} 4.5e 1.2.3} {failure {::habsize::table::stats [list 450 452 $bad]}}
} -result {{{HABSIZE TABLE} {failed is not a number}} {{HABSIZE TABLE} { is not a number}} {{HABSIZE TABLE} {4.5e is not a number}} {{HABSIZE TABLE} {1.2.3 is not a number}}}

# worst corner
set narrow [::habsize::table::stats {449 450 451}]
set wide [::habsize::table::stats {440 450 460}]

test table-worst-min {lower bound: the lower mean-3 sigma, both orders} -body {
    list [::habsize::table::worst [dict create tt $narrow ss $wide] min] \
        [::habsize::table::worst [dict create tt $wide ss $narrow] min]
} -result {ss tt}

test table-worst-max {upper bound: the higher mean+3 sigma, both orders} -body {
    list [::habsize::table::worst [dict create tt $narrow ss $wide] max] \
        [::habsize::table::worst [dict create tt $wide ss $narrow] max]
} -result {ss tt}

# ff at 440 -/+ 3, sf at 450 -/+ 30: ff has the lower mean, sf the lower mean-3 sigma
test table-worst-min-not-mean {the lower mean is not the worst under a lower bound} -body {
    set low_mean [::habsize::table::stats {439 440 441}]
    set high_mean [::habsize::table::stats {440 450 460}]
    list [::habsize::table::worst [dict create ff $low_mean sf $high_mean] min] \
        [::habsize::table::worst [dict create sf $high_mean ff $low_mean] min]
} -result {sf sf}

# ff at 460 -/+ 3, sf at 450 -/+ 30: ff has the higher mean, sf the higher mean+3 sigma
test table-worst-max-not-mean {the higher mean is not the worst under an upper bound} -body {
    set high_mean [::habsize::table::stats {459 460 461}]
    set low_mean [::habsize::table::stats {440 450 460}]
    list [::habsize::table::worst [dict create ff $high_mean sf $low_mean] max] \
        [::habsize::table::worst [dict create sf $low_mean ff $high_mean] max]
} -result {sf sf}

test table-worst-five {five corners, the worst in the middle} -body {
    set byCorner {}
    foreach corner {tt ss ff sf fs} center {450 430 470 420 460} {
        dict set byCorner $corner [::habsize::table::stats [list [expr {$center - 1}] $center [expr {$center + 1}]]]
    }
    list [::habsize::table::worst $byCorner min] [::habsize::table::worst $byCorner max]
} -result {sf ff}

test table-worst-tie {equal bounds keep the first corner} -body {
    list [::habsize::table::worst [dict create tt $narrow ss $narrow] min] \
        [::habsize::table::worst [dict create ss $narrow tt $narrow] max]
} -result {tt ss}

test table-worst-unbounded {no bound, no worst corner} -body {
    ::habsize::table::worst [dict create tt $narrow ss $wide] {}
} -result {}

test table-worst-sense {a sense that is neither} -body {
    failure {::habsize::table::worst [dict create tt $narrow] mean}
} -result {{HABSIZE TABLE} {unknown sense mean}}

# table numbers
test table-next-number-none {a missing folder and an empty one} -body {
    file mkdir [file join $scratch numbers_empty]
    list [::habsize::table::next_number [file join $scratch nosuch] mc csv] \
        [::habsize::table::next_number [file join $scratch numbers_empty] mc csv]
} -result {1 1}

test table-next-number {one past the highest of its own prefix and extension} -body {
    set folder [file join $scratch numbers]
    file mkdir $folder
    foreach name {sweep-1.csv sweep-3.csv sweep-9.md sweep-x.csv sweep-12.csv.bak mc-7.csv sweeps-20.csv} {
        spit [file join $folder $name] {}
    }
    list [::habsize::table::next_number $folder sweep csv] [::habsize::table::next_number $folder mc csv] \
        [::habsize::table::next_number $folder sweep md]
} -result {4 8 10}

test table-next-number-zeros {leading zeros count in decimal} -body {
    set folder [file join $scratch numbers_zeros]
    file mkdir $folder
    spit [file join $folder mc-010.csv] {}
    spit [file join $folder mc-09.csv] {}
    ::habsize::table::next_number $folder mc csv
} -result 11

file delete -force $scratch

test table-write-line-break {a field with a line break is refused} -body {
    set file [file join $scratch break.csv]
    list [failure {::habsize::table::write $file {sample note} [list [list 0 "one\ntwo"]]}] [file exists $file]
} -result {{{HABSIZE TABLE} {break.csv: a field with a line break}} 0}

cleanupTests
