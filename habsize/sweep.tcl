# habsize sweep: every size point of a grid at every corner, nominal devices
#
# Each point gets a size file, a schematic netlist and a layout of its own in
# its run folder, its area from that layout and signoff's drc verdict on it.
# A point that the layout script cannot draw has its area marked "not drawn".
# With -runs, every point and corner also gets mismatch samples at the seeds
# that habsize mc uses.

package require Tcl 8.6
package require cmdline
package require habsize::sizes
package require habsize::config
package require habsize::run
package require habsize::pool
package require habsize::table
package require json

namespace eval ::habsize::sweep {
    variable most 2000     ;# points in one grid
    variable samples 10000 ;# samples a point and corner
    variable budget 200000 ;# bench runs of one sweep
    variable grid 0.005    ;# um, the size grid
}

proc ::habsize::sweep::fail {message} {
    return -code error -level 1 -errorcode {HABSIZE SWEEP} $message
}

proc ::habsize::sweep::usage {} {
    return "usage: habsize sweep CELL -vary {PARAM LO:HI:STEP ...} ?-runs N? ?-seed S? ?-corners {...}? ?-benches {...}? ?-j N? ?-out FOLDER?"
}

proc ::habsize::sweep::options {arguments} {
    set arguments [::habsize::run::rejoin $arguments]
    if {[llength $arguments] < 1 || [string index [lindex $arguments 0] 0] eq "-"} {
        fail [usage]
    }
    set arguments [lassign $arguments cell]
    set options [dict create cell $cell vary {} runs {} seed 0 corners all benches all j {} out {}]
    set given {}
    while {[set status [::cmdline::getopt arguments \
            {vary.arg runs.arg seed.arg corners.arg benches.arg j.arg out.arg} option value]] > 0} {
        dict set options $option $value
        lappend given $option
    }
    if {$status < 0} {
        fail "$value; [usage]"
    }
    if {$arguments ne {}} {
        fail "unexpected [lindex $arguments 0]; [usage]"
    }
    if {"vary" ni $given} {
        fail "-vary is missing; [usage]"
    }

    # mismatch samples
    if {"runs" ni $given} {
        if {"seed" in $given} {
            fail "-seed [dict get $options seed] needs -runs N; without -runs the sweep has nominal devices only"
        }
        return $options
    }
    variable samples
    if {[catch {::habsize::run::samples [dict get $options runs] [dict get $options seed] $samples} checked]} {
        fail $checked
    }
    lassign $checked runs seed
    dict set options runs $runs
    dict set options seed $seed
    return $options
}

# values of one range LO:HI:STEP, in um on the size grid
proc ::habsize::sweep::values {cell name text} {
    variable grid
    variable most
    set number {([0-9]+(?:\.[0-9]*)?|\.[0-9]+)}
    if {![regexp "^$number:$number:$number\$" $text -> lowtext hightext steptext]} {
        fail "-vary $name $text: bad range, expected LO:HI:STEP in um"
    }
    # scan, not expr, so that 010 is ten and not octal
    lassign [lmap typed [list $lowtext $hightext $steptext] {scan $typed %f}] low high step
    foreach value [list $low $high $step] typed [list $lowtext $hightext $steptext] {
        set steps [expr {$value / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            fail "-vary $name $text: $typed um is off the $grid um grid"
        }
    }
    if {$step == 0} {
        fail "-vary $name $text: a step of zero"
    }
    if {$low > $high} {
        fail "-vary $name $text: bad range, LO is above HI"
    }
    lassign [::habsize::sizes::smallest $cell $name] limit reason
    if {$low < $limit - 1e-9} {
        fail "-vary $name $text: $lowtext um is below $limit um, $reason"
    }
    set count [expr {int(floor(($high - $low) / $step + 1e-6)) + 1}]
    if {$count > $most} {
        fail "-vary $name $text: $count values, more than $most"
    }
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list [::habsize::sizes::decimal [expr {$low + $k * $step}]]
    }
    return $list
}

# bench runs of a sweep, nominal and samples; too many fail
proc ::habsize::sweep::total {points corners benches runs} {
    variable budget
    set each [expr {$runs eq {} ? 1 : 1 + $runs}]
    set count [expr {$points * $corners * $each * $benches}]
    if {$count > $budget} {
        set devices [expr {$runs eq {} ? "nominal" : "nominal and $runs samples"}]
        fail "$count runs, more than $budget in one sweep: $points points at $corners corners, $benches benches, $devices each"
    }
    return $count
}

# the grid: list of dicts of the varied parameters, the first varying slowest
proc ::habsize::sweep::grid {cell vary} {
    variable most
    if {[catch {llength $vary}] || [llength $vary] % 2} {
        fail "-vary {$vary}: expected pairs of a parameter and LO:HI:STEP"
    }
    if {![llength $vary]} {
        fail "-vary {}: empty grid, no parameter is varied"
    }
    set names [::habsize::sizes::params $cell]
    set points [list {}]
    set seen {}
    foreach {name text} $vary {
        if {$name ni $names} {
            fail "-vary: unknown parameter $name of $cell; parameters: [join $names {, }]"
        }
        if {$name in $seen} {
            fail "-vary: $name given twice"
        }
        lappend seen $name
        set next {}
        foreach point $points {
            foreach value [values $cell $name $text] {
                lappend next [dict merge $point [dict create $name $value]]
            }
        }
        set points $next
        if {[llength $points] > $most} {
            fail "-vary: [llength $points] points, more than $most"
        }
    }
    return $points
}

# the size file of a point, read back through the size reader
proc ::habsize::sweep::size_file {cell defaults point file} {
    set sizes [dict merge $defaults $point]
    set words [lmap {name value} $point {list $name=$value}]
    ::habsize::sizes::write $file $cell $sizes "[string toupper $cell 0 end] sweep point [join $words { }], written by habsize sweep"
}

# a pool job: shell script NAME.sh of a point's folder, with its finish
proc ::habsize::sweep::job {folder name what lines finish} {
    set file [file join $folder $name.sh]
    ::habsize::run::spit $file [join [concat [list "#!/bin/sh" "# habsize sweep: $what"] $lines] \n]\n
    return [dict create folder $folder script $file finish $finish]
}

# netlist, layout and area of a point
proc ::habsize::sweep::build_job {root cell folder} {
    global env
    set folder [file normalize $folder]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set q ::habsize::run::shell
    set lines [list \
        "cd [$q $root] || exit 1" \
        "tclsh xschem/netlist.tcl $cell [$q $folder/$cell.spice] [$q $folder/$cell.param] > [$q $folder/netlist.log] 2>&1 < /dev/null || exit 1" \
        "cd [$q $folder] || exit 1" \
        "HABSIZE_SIZES=[$q $folder/$cell.param] HABSIZE_GDS=[$q $folder/$cell.gds] magic -dnull -noconsole -rcfile [$q $rc] [$q $root/layout/$cell.tcl] > layout.log 2>&1 < /dev/null" \
        "if test -s $cell.gds; then [$q $env(PYTHON_EXE)] [$q $root/layout/area.py] $cell.gds > area.log 2>&1 || exit 3; fi"]
    return [job $folder views "views of one point" $lines [list ::habsize::sweep::views $cell]]
}

# signoff's drc of a drawn point, from a configuration in its folder
proc ::habsize::sweep::drc_job {cell folder} {
    set folder [file normalize $folder]
    ::habsize::run::spit [file join $folder drc.toml] [join [list \
        "# drc of one sweep point, written by habsize sweep" \
        "name = \"$cell\"" "kind = \"analog\"" "kit = \"sky130\"" {} \
        {[[cell]]} "name = \"$cell\"" "layout = \"$cell.gds\"" "schematic = \"$cell.spice\""] \n]\n
    set lines [list \
        "cd [::habsize::run::shell $folder] || exit 1" \
        "signoff run drc.toml --only drc > drc.log 2>&1 < /dev/null" \
        "# 1 is a failed check; the report says which" \
        "status=\$?" \
        "test \$status -le 1 || exit \$status"]
    return [job $folder drc "drc of one point" $lines [list ::habsize::sweep::drc_done $cell]]
}

proc ::habsize::sweep::drc_done {cell folder} {
    set report [file join $folder build signoff $cell report.json]
    if {![file exists $report]} {
        fail "$folder: no drc report, see drc.log"
    }
    if {[catch {exec sha256sum [file join $folder $cell.gds]} line]} {
        fail "$folder: sha256sum: $line"
    }
    return [verdict $cell [::habsize::run::slurp $report] [lindex $line 0] $folder]
}

# drc verdict of signoff's report.json: dict of clean (0 or 1) and, where
# not clean, rules (rule -> {tool count ...}); undecided fails
proc ::habsize::sweep::verdict {cell text hash where} {
    if {[catch {::json::json2dict $text} report] || [catch {dict size $report}]} {
        fail "$where: drc report.json is not a JSON object"
    }
    if {![dict exists $report checks drc status] || ![dict exists $report checks drc items]} {
        fail "$where: drc report.json has no drc check"
    }
    if {![dict exists $report inputs $cell.gds] || [dict get $report inputs $cell.gds] ne $hash} {
        fail "$where: drc report.json is not of this point's $cell.gds"
    }
    set status [dict get $report checks drc status]
    set items [dict get $report checks drc items]
    if {![llength $items]} {
        fail "$where: drc report.json judged no item"
    }
    set rules [dict create]
    set pattern "^[string map {. \\.} $cell]/(\\S+)\$"
    foreach item $items {
        if {[catch {dict get $item name} name] || [catch {dict get $item status} state]
                || [catch {dict get $item text} words]} {
            fail "$where: drc item without a name, status or text"
        }
        switch -- $state {
            pass {}
            fail {
                if {![regexp $pattern $name -> rule]
                        || ![regexp {^(KLayout|Magic): ([0-9]+) of } $words -> tool count]} {
                    fail "$where: drc item $name undecided: $words"
                }
                dict lappend rules $rule $tool $count
            }
            default {
                fail "$where: drc item $name is $state: $words"
            }
        }
    }
    if {$status eq "pass" && [dict size $rules]} {
        fail "$where: drc passed with a failed item"
    }
    switch -- $status {
        pass {
            return [dict create clean 1 rules {}]
        }
        fail {
            if {![dict size $rules]} {
                fail "$where: drc failed with no failed item"
            }
            return [dict create clean 0 rules $rules]
        }
        default {
            fail "$where: drc is $status"
        }
    }
}

# a verdict as the sweep table writes it
proc ::habsize::sweep::verdict_text {verdict} {
    if {$verdict eq "not drawn"} {
        return $verdict
    }
    if {[dict get $verdict clean]} {
        return clean
    }
    return "not clean: [join [lsort -dictionary [dict keys [dict get $verdict rules]]] { }]"
}

# the area of a point's layout, or "not drawn"
proc ::habsize::sweep::views {cell folder} {
    if {![file exists [file join $folder $cell.spice]]} {
        fail "$folder: no netlist, see netlist.log"
    }
    if {![file exists [file join $folder $cell.gds]] || [file size [file join $folder $cell.gds]] == 0} {
        return "not drawn"
    }
    set text [::habsize::run::slurp [file join $folder area.log]]
    if {![regexp -line {^area_um2 = ([0-9.]+)$} $text -> area]} {
        fail "$folder: no area in area.log"
    }
    return $area
}

proc ::habsize::sweep::main {root arguments} {
    global env
    set options [options $arguments]
    dict with options {}

    # every input checked before a run starts
    set points [grid $cell $vary]
    lassign [::habsize::run::project $root $cell $corners $benches] config corners benches
    total [llength $points] [llength $corners] [llength $benches] $runs
    set defaults [::habsize::sizes::read [file join $root sizes $cell.param] $cell]
    set out [expr {$out eq {} ? [file join $root runs $cell] : [file normalize $out]}]
    ::habsize::run::tools $root {ngspice magic xschem signoff}
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq {}} {
        fail "PYTHON_EXE is not set; it names the Python with the klayout module"
    }
    set width [::habsize::pool::width $j]
    set folder [::habsize::run::workspace $root sweep]
    set index 0
    foreach point $points {
        incr index
        set place [file join $folder p$index]
        file mkdir $place
        if {[catch {size_file $cell $defaults $point [file join $place $cell.param]} message]} {
            fail "point $index ([join [lmap {n v} $point {list $n=$v}] { }]): $message"
        }
    }
    ::habsize::run::build $root

    # views of every point
    set jobs {}
    for {set index 1} {$index <= [llength $points]} {incr index} {
        lappend jobs [build_job $root $cell [file join $folder p$index]]
    }
    set areas [::habsize::pool::run $jobs $width "habsize sweep views"]

    # drc of every drawn point, then the benches at every point and corner,
    # nominal then the samples
    set samples [concat nominal [expr {$runs eq {} ? {} : [::habsize::run::range $runs]}]]
    set jobs {}
    set checked {}
    set index 0
    foreach area $areas {
        incr index
        if {$area ne "not drawn"} {
            lappend jobs [drc_job $cell [file join $folder p$index]]
            lappend checked $index
        }
    }
    set where {}
    set index 0
    foreach point $points {
        incr index
        set place [file join $folder p$index]
        set words [join [lmap {n v} $point {list $n=$v}] { }]
        foreach corner $corners {
            foreach k $samples {
                if {$k eq "nominal"} {
                    set number 1
                    set mismatch 0
                    set name $corner
                    set label nominal
                } else {
                    set number [::habsize::run::seed $seed $k]
                    set mismatch 1
                    set name ${corner}_seed_$number
                    set label "sample $k of seed $seed (seed $number)"
                }
                foreach bench $benches {
                    set title "habsize sweep: $bench of $cell at $corner, point $index ($words), $label"
                    set spec [::habsize::run::spec $config $bench $corner $number $mismatch [file join $place $cell.spice] $title]
                    set run [file join $place $name $bench]
                    lappend jobs [::habsize::run::job $root $run $spec]
                    lappend where [list $index $corner $k $bench $run]
                }
            }
        }
    }
    set results [::habsize::pool::run $jobs $width "habsize sweep"]
    set verdicts [lrepeat [llength $points] "not drawn"]
    foreach index $checked result [lrange $results 0 [llength $checked]-1] {
        lset verdicts $index-1 $result
    }
    set results [lrange $results [llength $checked] end]
    set found {}
    set figures {}
    foreach place $where result $results {
        lassign $place index corner k bench run
        lappend found [dict create bench $bench folder $run figures $result]
        dict set figures $index,$corner,$k,$bench $result
    }
    set columns [::habsize::run::columns $benches $found]

    # rows: point, all sizes, corner, sample and seed with -runs, figures,
    # area, drc verdict
    set names [::habsize::sizes::params $cell]
    set rows {}
    set index 0
    foreach point $points area $areas verdict $verdicts {
        incr index
        set sizes [dict merge $defaults $point]
        foreach corner $corners {
            foreach k $samples {
                set row [list $index]
                foreach name $names {
                    lappend row [::habsize::sizes::decimal [dict get $sizes $name]]
                }
                lappend row $corner
                if {$runs ne {}} {
                    lappend row $k [expr {$k eq "nominal" ? "nominal" : [::habsize::run::seed $seed $k]}]
                }
                foreach column $columns {
                    lassign [split $column .] bench name
                    lappend row [::habsize::run::figure [dict get $figures $index,$corner,$k,$bench $name]]
                }
                lappend row $area [verdict_text $verdict]
                lappend rows $row
            }
        }
    }
    set header [concat point $names corner [expr {$runs eq {} ? {} : {sample seed}}] $columns $cell.area_um2 $cell.drc]
    set number [::habsize::table::next_number $out sweep csv]
    set file [file join $out sweep-$number.csv]
    ::habsize::table::write $file $header $rows
    set drawn [llength [lsearch -all -not -exact $areas "not drawn"]]
    set typed [::habsize::run::typed [lrange $arguments 1 end]]
    set devices "nominal devices"
    set done "[llength $points] points at [llength $corners] corners"
    if {$runs ne {}} {
        set first [::habsize::run::seed $seed 0]
        set last [::habsize::run::seed $seed [expr {$runs - 1}]]
        append devices " and $runs mismatch samples at each point and corner (sample k from 0 at seed $seed*10000+k+1, seeds $first to $last)"
        append done ", nominal and $runs samples (seeds $first to $last) each"
    }
    set clean 0
    set dirty {}
    set index 0
    foreach point $points verdict $verdicts {
        incr index
        if {$verdict eq "not drawn"} {
            continue
        }
        if {[dict get $verdict clean]} {
            incr clean
            continue
        }
        set words [lmap {name value} $point {list $name=$value}]
        set broken [lmap {rule found} [dict get $verdict rules] {
            format "%s (%s)" $rule [join [lmap {tool count} $found {list $tool $count}] {, }]
        }]
        lappend dirty "| $index | [join $words { }] | [lindex $areas $index-1] | [join $broken {; }] |"
    }
    set lines [list "# habsize sweep $cell, run sweep-$number" {} \
        "Generated by `[join [concat habsize sweep $cell $typed] { }]`: [llength $points] points at [llength $corners] corners ([join $corners {, }]), $devices on the schematic netlist, $drawn of [llength $points] points drawn by layout/$cell.tcl. Sizes not varied are those of sizes/$cell.param. The table is [file tail $file]." {} \
        "Each drawn point is judged by `signoff run drc.toml --only drc` in its own folder, on the kit's KLayout deck and Magic's full rules: $clean of $drawn clean. A point that is not clean keeps its figures, and `habsize pick` does not rank it."]
    if {[llength $dirty]} {
        lappend lines {} "| point | sizes varied | area (um2) | rules broken (markers) |" "|---|---|---|---|" {*}$dirty
    }
    ::habsize::table::publish [file join $out sweep-$number.md] [join $lines \n]\n
    ::habsize::run::settle $folder
    puts "habsize sweep: $done, $drawn of [llength $points] drawn, $clean clean by drc; wrote $file"
}

package provide habsize::sweep 0.1
