# habsize mc: mismatch samples of the present sizes at each corner

package require Tcl 8.6
package require cmdline
package require habsize::sizes
package require habsize::config
package require habsize::run
package require habsize::pool
package require habsize::table

namespace eval ::habsize::mc {
    variable most 10000 ;# samples a corner
}

proc ::habsize::mc::fail {message} {
    return -code error -level 1 -errorcode {HABSIZE MC} $message
}

proc ::habsize::mc::usage {} {
    return "usage: habsize mc CELL ?-runs N? ?-seed S? ?-sample K? ?-extracted? ?-corners {...}? ?-benches {...}? ?-j N? ?-out FOLDER?"
}

# options as a dict
proc ::habsize::mc::options {arguments} {
    set arguments [::habsize::run::rejoin $arguments]
    if {[llength $arguments] < 1 || [string index [lindex $arguments 0] 0] eq "-"} {
        fail [usage]
    }
    set arguments [lassign $arguments cell]
    set options [dict create cell $cell runs 40 seed 0 sample {} extracted 0 \
        corners all benches sampled j {} out {}]
    while {[set status [::cmdline::getopt arguments \
            {runs.arg seed.arg sample.arg extracted corners.arg benches.arg j.arg out.arg} option value]] > 0} {
        dict set options $option $value
    }
    if {$status < 0} {
        fail "$value; [usage]"
    }
    if {$arguments ne {}} {
        fail "unexpected [lindex $arguments 0]; [usage]"
    }
    if {[catch {::habsize::run::samples [dict get $options runs] [dict get $options seed] $::habsize::mc::most} checked]} {
        fail $checked
    }
    lassign $checked runs seed
    dict set options runs $runs
    dict set options seed $seed
    if {[dict get $options sample] ne {}} {
        if {[catch {::habsize::run::whole -sample [dict get $options sample] 0} sample]} {
            fail $sample
        }
        if {$sample >= $runs} {
            fail "-sample $sample is past the last sample of -runs $runs, which count from 0"
        }
        dict set options sample $sample
    }
    return $options
}

# summary text: each figure at each corner, worst corner marked
proc ::habsize::mc::summary {config columns byFigure head} {
    set lines $head
    lappend lines {} "| figure | corner | samples | mean | sigma | mean-3σ | mean+3σ | worst |" \
        "|---|---|---|---|---|---|---|---|"
    foreach column $columns {
        set sense [::habsize::config::sense $config $column]
        set byCorner [dict get $byFigure $column]
        set worst [::habsize::table::worst $byCorner $sense]
        dict for {corner stats} $byCorner {
            dict with stats {}
            set mark {}
            if {$corner eq $worst} {
                set mark [expr {$sense eq "min" ? "lowest mean-3σ" : "highest mean+3σ"}]
            } elseif {$sense eq {}} {
                set mark "no bound"
            }
            lappend lines [format "| %s | %s | %d | %.4f | %.4f | %.4f | %.4f | %s |" \
                $column $corner $count $mean $sigma $low $high $mark]
        }
    }
    return $lines
}

proc ::habsize::mc::main {root arguments} {
    set options [options $arguments]
    dict with options {}
    lassign [::habsize::run::project $root $cell $corners $benches] config corners benches
    set sizefile [file join $root sizes $cell.param]
    set sizes [::habsize::sizes::read $sizefile $cell]
    set out [expr {$out eq {} ? [file join $root runs $cell] : [file normalize $out]}]
    ::habsize::run::tools $root [expr {$extracted ? {ngspice signoff} : {ngspice}}]
    set width [::habsize::pool::width $j]

    # netlist of the cell, frozen in the run folder
    ::habsize::run::build $root
    set folder [::habsize::run::workspace $root mc]
    set cells [file join $folder cells.spice]
    if {$extracted} {
        if {[catch {exec signoff extract signoff/$cell.toml $cell 2>@1} message]} {
            fail "signoff extract: [string range $message end-400 end]"
        }
        file copy [file join $root build extracted $cell.spice] $cells
        set netlist extracted
    } else {
        file copy [file join $root build netlist $cell.spice] $cells
        set netlist schematic
    }

    # runs
    set samples [expr {$sample eq {} ? [::habsize::run::range $runs] : [list $sample]}]
    set jobs {}
    set where {}
    foreach corner $corners {
        foreach k $samples {
            set number [::habsize::run::seed $seed $k]
            foreach bench $benches {
                set run [file join $folder ${corner}_seed_$number $bench]
                set title "habsize mc: $bench of $cell at $corner, sample $k of seed $seed (seed $number), $netlist"
                set spec [::habsize::run::spec $config $bench $corner $number 1 $cells $title]
                lappend jobs [::habsize::run::job $root $run $spec]
                lappend where [list $corner $k $number $bench $run]
            }
        }
    }
    set results [::habsize::pool::run $jobs $width "habsize mc"]
    set found {}
    set index {}
    foreach place $where figures $results {
        lassign $place corner k number bench run
        lappend found [dict create corner $corner sample $k seed $number bench $bench folder $run figures $figures]
        dict set index $corner,$k,$bench $figures
    }
    set columns [::habsize::run::columns $benches $found]

    # one sample alone: its figures, no table
    if {$sample ne {}} {
        foreach result $found {
            dict for {name value} [dict get $result figures] {
                puts "[dict get $result corner] sample $sample [dict get $result bench].$name = [::habsize::run::figure $value]"
            }
        }
        ::habsize::run::settle $folder
        return
    }

    # rows: corner and sample, the sizes, then every figure
    set names [::habsize::sizes::params $cell]
    set rows {}
    set values {}
    foreach corner $corners {
        foreach k $samples {
            set row [list $k [::habsize::run::seed $seed $k] $corner]
            foreach name $names {
                lappend row [::habsize::sizes::decimal [dict get $sizes $name]]
            }
            foreach column $columns {
                lassign [split $column .] bench name
                set value [dict get $index $corner,$k,$bench $name]
                lappend row [::habsize::run::figure $value]
                dict lappend values $column $corner $value
            }
            lappend rows $row
        }
    }
    set byFigure {}
    foreach column $columns {
        set byCorner {}
        foreach corner $corners {
            set list {}
            foreach {at value} [dict get $values $column] {
                if {$at eq $corner} {
                    lappend list $value
                }
            }
            dict set byCorner $corner [::habsize::table::stats $list]
        }
        dict set byFigure $column $byCorner
    }

    # outputs
    set number [::habsize::table::next_number $out mc csv]
    set csvfile [file join $out mc-$number.csv]
    set typed [::habsize::run::typed [lrange $arguments 1 end]]
    set head [list "# habsize mc $cell, run mc-$number" {} \
        "Generated by `[join [concat habsize mc $cell $typed] { }]`: $runs mismatch samples a corner on the $netlist netlist, sample k (from 0) at seed $seed*10000+k+1, with the sizes of sizes/$cell.param:" \
        {} "    [join [lmap {name value} $sizes {list $name=$value}] { }]" {} \
        "The table is [file tail $csvfile]. Sigma is the sample sigma (n-1). The worst corner of a figure bounded from below has the lowest mean-3σ, of one bounded from above the highest mean+3σ, and a figure that no row bounds has none."]
    set text [join [summary $config $columns $byFigure $head] \n]\n
    ::habsize::table::write $csvfile [concat sample seed corner $names $columns] $rows
    ::habsize::table::publish [file join $out mc-$number.md] $text
    ::habsize::run::settle $folder
    puts -nonewline $text
    puts "habsize mc: wrote [file join $out mc-$number.csv] and mc-$number.md"
}

package provide habsize::mc 0.1
