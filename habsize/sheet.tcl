# habsize sheet: the specification table and datasheet of a cell
#
# Reads the last sign-off report with the values and run folders that
# signoff left beside it, the locked limits, the pending list and the runs
# of the last pick, and simulates nothing. The datasheet and its plots are
# written into a temporary folder and renamed into place, so a refused input
# leaves the old datasheet as it was.

package require Tcl 8.6
package require cmdline
package require json
package require csv
package require habsize::sizes
package require habsize::config
package require habsize::run
package require habsize::table
package require habsize::pick
package require habsize::plot
source [file join [file dirname [file normalize [info script]]] snm.tcl]

namespace eval ::habsize::sheet {
    variable here [file dirname [file normalize [info script]]]
    variable corners {tt ss ff sf fs}

    # NMOS and PMOS speed of each corner in the kit's models
    variable speeds {
        tt {typical typical}
        ss {slow slow}
        ff {fast fast}
        sf {fast slow}
        fs {slow fast}
    }

    # device roles, by cell
    variable roles {
        ppn10t {
            pd {PDL, PDR} "pull-down"
            pu {PUL, PUR} "upper pull-up"
            px {PXL, PXR} "lower pull-up, gate on VSS"
            pg {PGL, PGR} "write access"
            ra RA "read access"
            rd RD "read driver"
        }
        sram6t {
            pd {PDL, PDR} "pull-down"
            pu {PUL, PUR} "pull-up"
            pg {PGL, PGR} "write access"
        }
    }

    # histogram bin width, mV
    variable width 5.0
}

proc ::habsize::sheet::fail {message} {
    return -code error -level 1 -errorcode {HABSIZE SHEET} $message
}

proc ::habsize::sheet::usage {} {
    return "usage: habsize sheet CELL ?-root FOLDER?"
}

proc ::habsize::sheet::options {arguments} {
    if {[llength $arguments] < 1 || [string index [lindex $arguments 0] 0] eq "-"} {
        fail [usage]
    }
    set arguments [lassign $arguments cell]
    set options [dict create cell $cell root {}]
    while {[set status [::cmdline::getopt arguments {root.arg} option value]] > 0} {
        if {[dict get $options $option] ne {}} {
            fail "-$option given twice"
        }
        dict set options $option $value
    }
    if {$status < 0} {
        fail "$value; [usage]"
    }
    if {$arguments ne {}} {
        fail "unexpected [lindex $arguments 0]; [usage]"
    }
    return $options
}

proc ::habsize::sheet::slurp {file} {
    if {![file isfile $file] || [catch {open $file r} channel]} {
        fail "$file: cannot read"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# inputs

# report.json as a dict; a partial or verdict-less run is refused
proc ::habsize::sheet::report {file} {
    set text [slurp $file]
    if {[catch {::json::json2dict $text} report] || [catch {dict size $report}]} {
        fail "$file: garbled, not a JSON object"
    }
    foreach key {version verdict not_run figures checks inputs} {
        if {![dict exists $report $key]} {
            fail "$file: no $key"
        }
    }
    set verdict [dict get $report verdict]
    if {$verdict ni {PASS OPEN FAIL PARTIAL}} {
        fail "$file: no verdict (\"$verdict\")"
    }
    if {[llength [dict get $report not_run]] || $verdict eq "PARTIAL"} {
        fail "$file: a partial run, not run: [join [dict get $report not_run] {, }]; run the whole sign-off"
    }
    if {![dict exists $report checks spec items]} {
        fail "$file: no spec check"
    }
    return $report
}

# values.csv as row -> list of {where value unit}
proc ::habsize::sheet::values {file} {
    set text [slurp $file]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$file: garbled header"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split $line]
        if {[llength $fields] != 5 || [::csv::join $fields] ne $line} {
            fail "$file:$number: garbled line"
        }
        lassign $fields row where value unit
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $row] || $where eq {}
                || ![string is double -strict $value] || $value != $value} {
            fail "$file:$number: garbled line"
        }
        dict lappend values $row [list $where [expr {double($value)}] $unit]
    }
    return $values
}

# pending rows as a list of {key reason}
proc ::habsize::sheet::pending {file} {
    set rows {}
    set number 0
    foreach line [split [slurp $file] \n] {
        incr number
        if {[string trim $line] eq {} || [string index [string trimleft $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_.*-]+(?::[A-Za-z0-9_.*-]+){1,2})\s+(\S.*?)\s*$} $line -> key reason]} {
            fail "$file:$number: unparsed line"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# reason of the first pending row over NAME:CHECK:ITEM, or ""
proc ::habsize::sheet::reason {rows name check item} {
    foreach row $rows {
        lassign $row key text
        lassign [split $key :] pattern own part
        if {[string match $pattern $name] && $own eq $check
                && ($part eq {} || [string match $part $item])} {
            return $text
        }
    }
    return {}
}

# inputs whose checked-out file differs from the report's hash
proc ::habsize::sheet::stale {root inputs} {
    if {[auto_execok sha256sum] eq {}} {
        fail "sha256sum is missing, so the report's inputs cannot be compared"
    }
    set differ {}
    foreach path [lsort [dict keys $inputs]] {
        set file [file join $root $path]
        if {![file isfile $file]} {
            lappend differ "$path (missing)"
            continue
        }
        if {[catch {exec sha256sum $file} output]} {
            fail "sha256sum $path: [lindex [split $output \n] 0]"
        }
        if {[lindex $output 0] ne [dict get $inputs $path]} {
            lappend differ $path
        }
    }
    return $differ
}

proc ::habsize::sheet::commit {root} {
    if {[catch {exec git -C $root rev-parse --short=12 HEAD 2>@1} output]} {
        fail "$root: not a git work tree, so the report's commit cannot be named"
    }
    return [string trim $output]
}

# figures

# least or greatest value: {value where}, the first of equals
proc ::habsize::sheet::worst {entries sense} {
    set found {}
    foreach entry $entries {
        lassign $entry where value
        if {$found eq {}
                || ($sense eq "min" && $value < [lindex $found 0])
                || ($sense eq "max" && $value > [lindex $found 0])} {
            set found [list $value $where]
        }
    }
    return $found
}

# where as {corner condition}
proc ::habsize::sheet::place {where} {
    variable corners
    set head [lindex [split $where ,] 0]
    set words [split [string trim $head]]
    if {[lindex $words 0] ni $corners} {
        return [list {} $where]
    }
    set parts {}
    set rest [lrange $words 1 end]
    while {[llength $rest]} {
        set rest [lassign $rest word]
        if {[regexp {^temp=(.+)$} $word -> temp]} {
            lappend parts "$temp °C"
        } elseif {[regexp {^vdd=(.+)$} $word -> vdd]} {
            lappend parts "$vdd V"
        } elseif {$word eq "sample" && [llength $rest]} {
            set rest [lassign $rest index]
            lappend parts "sample $index"
        } else {
            lappend parts $word
        }
    }
    return [list [lindex $words 0] [join $parts {, }]]
}

# corner and condition of a figure, as one label
proc ::habsize::sheet::spot {where} {
    lassign [place $where] corner condition
    join [lsearch -all -inline -not -exact [list $corner $condition] {}] {, }
}

proc ::habsize::sheet::statistic {row} {
    if {[string match *.area_um2 [dict get $row figure]]} {
        return "bounding box"
    }
    if {![dict exists $row samples]} {
        return "nominal"
    }
    set count [dict get $row samples]
    set kind [expr {[dict exists $row statistic] ? [dict get $row statistic] : {}}]
    switch -- $kind {
        {} {return "every one of $count samples"}
        mean {return "mean of $count samples"}
        3sigma {
            if {[dict exists $row min]} {
                return "mean-3σ of $count samples"
            }
            if {[dict exists $row max]} {
                return "mean+3σ of $count samples"
            }
            return "mean±3σ of $count samples"
        }
        default {return "$kind of $count samples"}
    }
}

proc ::habsize::sheet::sense {row} {
    foreach bound {min max} {
        if {[dict exists $row $bound]} {
            return $bound
        }
    }
    return {}
}

# met or unmet against the row's bounds
proc ::habsize::sheet::judge {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return unmet
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return unmet
    }
    return met
}

proc ::habsize::sheet::number {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    set size [expr {abs($value)}]
    if {$size >= 100} {
        return [format %.1f $value]
    }
    if {$size >= 1} {
        return [format %.2f $value]
    }
    return [format %.4g $value]
}

proc ::habsize::sheet::limit {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : {}}]
    set words {}
    if {[dict exists $row min]} {
        lappend words "≥ [dict get $row min]$unit"
    }
    if {[dict exists $row max]} {
        lappend words "≤ [dict get $row max]$unit"
    }
    if {![llength $words]} {
        return "none"
    }
    return [join $words {, }]
}

# the report's own word on a row: its item, or its stretch note
proc ::habsize::sheet::entry {report name} {
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] eq $name} {
            return [dict create kind item status [dict get $item status] text [dict get $item text]]
        }
    }
    set notes [expr {[dict exists $report checks spec notes] ? [dict get $report checks spec notes] : {}}]
    foreach note $notes {
        if {[regexp "^stretch row [string map {. \\.} $name], (\[^:\]+): (.*)\$" $note -> status text]} {
            return [dict create kind note status $status text $text]
        }
    }
    return {}
}

# signoff's points of a row, as it names them: each corner, each
# combination of the row's conditions, each sample
proc ::habsize::sheet::points {row corners} {
    if {[dict exists $row corners]} {
        set names [dict get $row corners]
    } elseif {[dict exists $row samples]} {
        set names [lrange [dict keys [dict filter $corners script {name entry} {
            expr {[dict get $entry process] eq "tt"}
        }]] 0 0]
        if {![llength $names]} {
            fail "row [dict get $row name]: samples and no typical corner"
        }
    } else {
        set names [dict keys $corners]
    }
    set combinations {{}}
    if {[dict exists $row at]} {
        set at [dict get $row at]
        foreach key [lsort [dict keys $at]] {
            set next {}
            foreach combination $combinations {
                foreach value [dict get $at $key] {
                    lappend next [concat $combination [list [string tolower $key]=$value]]
                }
            }
            set combinations $next
        }
    }
    set samples {{}}
    if {[dict exists $row samples]} {
        set samples {}
        for {set sample 1} {$sample <= [dict get $row samples]} {incr sample} {
            lappend samples [list sample $sample]
        }
    }
    set points {}
    foreach name $names {
        foreach combination $combinations {
            foreach sample $samples {
                lappend points [join [concat [list $name] $combination $sample]]
            }
        }
    }
    return $points
}

# figure NAME of one run folder: a number, or "failed" where the bench
# printed it so
proc ::habsize::sheet::run_figure {run name allowed} {
    if {[catch {::habsize::run::figures $run $allowed keep} figures]} {
        fail $figures
    }
    if {![dict exists $figures $name]} {
        fail "$run: no line '$name = ...'"
    }
    return [dict get $figures $name]
}

# a row some of whose runs printed the figure as failed, as a read whose
# RBL never falls does: {where value} of the other runs, and the words that
# count the failed ones, both read from the run folders
proc ::habsize::sheet::partial {row folder config none total} {
    set name [dict get $row name]
    lassign [split [dict get $row figure] .] bench figure
    set points [points $row [dict get $config corners]]
    if {[llength $points] != $total} {
        fail "row $name: report.json counts $total runs, the row has [llength $points]"
    }
    set allowed {}
    if {[dict exists $config benches $bench may_fail]} {
        set allowed [dict get $config benches $bench may_fail]
    }
    set entries {}
    set failed {}
    foreach point $points {
        set value [run_figure [file join $folder $bench [regsub -all {[^\w.+-]} $point _]] $figure $allowed]
        if {$value eq "failed"} {
            lappend failed $point
        } else {
            lappend entries [list $point $value]
        }
    }
    if {[llength $failed] != $none} {
        fail "row $name: report.json counts $none runs with no value, the run folders [llength $failed] printed as failed"
    }
    set runs [expr {[dict exists $row samples] ? "samples" : "runs"}]
    set shown [lmap point [lrange $failed 0 5] {spot $point}]
    if {[llength $failed] > 6} {
        lappend shown "[expr {[llength $failed] - 6}] more"
    }
    set words "$none of $total $runs printed $figure as failed ([join $shown {; }])"
    if {[llength $entries]} {
        append words ", so the worst is of the other [llength $entries]"
    }
    return [list $entries $words]
}

# one row of the table: dict of name stretch limit value corner condition
# statistic status reason, and the range for a row without a bound; the
# run folders are read only for a row whose runs printed its figure as failed
proc ::habsize::sheet::row {row report values pending cell {folder {}} {config {}}} {
    set name [dict get $row name]
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
    set result [dict create name $name stretch $stretch limit [limit $row] \
        statistic [statistic $row] value {} corner {} condition {} status {} reason {} \
        unit [expr {[dict exists $row unit] ? [dict get $row unit] : {}}] \
        about [expr {[dict exists $row about] ? [dict get $row about] : {}}]]
    set entry [entry $report $name]
    if {$entry eq {}} {
        fail "row $name has no entry in report.json"
    }
    set key spec.$name
    set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
    set figures [dict get $report figures]
    set words {}
    if {![llength $entries]} {
        if {[dict exists $figures $key]} {
            fail "row $name: report.json has a figure and values.csv none"
        }
        if {$folder eq {} || ![regexp {^([0-9]+) of ([0-9]+) runs gave no value:} [dict get $entry text] -> none total]} {
            dict set result status "not measured"
            set text [reason $pending $cell spec $name]
            if {$text eq {} && [dict get $entry kind] eq "note"} {
                set text [dict get $entry text]
            }
            dict set result reason $text
            return $result
        }
        lassign [partial $row $folder $config $none $total] entries words
    }

    set sense [sense $row]
    if {$sense eq {}} {
        if {[llength $entries]} {
            lassign [worst $entries min] low lowwhere
            lassign [worst $entries max] high highwhere
            dict set result range [list $low $lowwhere $high $highwhere]
            dict set result value $high
        }
        dict set result status measured
        dict set result reason $words
        return $result
    }

    # a failed run fails the row, whatever the others give
    set status unmet
    if {[llength $entries]} {
        lassign [worst $entries $sense] value where
        if {[dict exists $figures $key]} {
            set reported [dict get $figures $key]
            if {abs($reported - $value) > 1e-9 * max(1.0, abs($value))} {
                fail "row $name: the worst of values.csv, $value, is not report.json's $reported"
            }
        }
        lassign [place $where] corner condition
        if {$corner eq {}} {
            set condition {}
        }
        dict set result value $value
        dict set result corner $corner
        dict set result condition $condition
        if {$words eq {}} {
            set status [judge $row $value]
        }
    }
    dict set result status $status
    if {[dict get $entry kind] eq "item" && [dict get $entry status] in {pass fail}
            && ([dict get $entry status] eq "pass") != ($status eq "met")} {
        set at [expr {[dict get $result value] eq {} ? "with no run's figure" : "at [number [dict get $result value]]"}]
        fail "row $name: report.json says [dict get $entry status], the sheet finds it $status $at"
    }
    if {$status eq "unmet"} {
        set text [reason $pending $cell spec $name]
        if {$text eq {} && $stretch} {
            set text "a stretch row, printed only"
        }
        dict set result reason [join [lsearch -all -inline -not -exact [list $text $words] {}] {. }]
    }
    return $result
}

# the worst value of a row at each corner, corner -> value; the
# greatest where no bound gives a sense
proc ::habsize::sheet::by_corner {values name sense} {
    set groups [dict create]
    if {[dict exists $values $name]} {
        foreach entry [dict get $values $name] {
            set corner [lindex [place [lindex $entry 0]] 0]
            if {$corner ne {}} {
                dict lappend groups $corner $entry
            }
        }
    }
    set sense [expr {$sense eq "min" ? "min" : "max"}]
    return [dict map {corner entries} $groups {lindex [worst $entries $sense] 0}]
}

# samples marked on the rail line at each corner, from the share row
proc ::habsize::sheet::rail_counts {values name count} {
    set counts [dict create]
    if {![dict exists $values $name]} {
        return $counts
    }
    foreach entry [dict get $values $name] {
        lassign $entry where share
        set corner [lindex [place $where] 0]
        set marked [expr {$share * $count}]
        if {$share < 0 || $share > 1 || abs($marked - round($marked)) > 1e-6} {
            fail "row $name at $where: $share is not a share of $count samples"
        }
        dict set counts $corner [expr {round($marked)}]
    }
    return $counts
}

# figures of each sample's run folder: list of name -> value dicts
proc ::habsize::sheet::samples {folder bench corner count} {
    set found {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set run [file join $folder $bench ${corner}_sample_$sample]
        if {[catch {::habsize::run::figures $run} figures]} {
            fail $figures
        }
        lappend found $figures
    }
    return $found
}

# squares of a butterfly: list of {q qb side} in volts, the lower-left
# corner in (Q, QB); each square's diagonal joins the two curves on the
# 45-degree line where its figure was taken
proc ::habsize::sheet::squares {mode fileq fileqb vdd} {
    set pointsq [::habsize::snm::read_curve $fileq $vdd]
    set pointsqb [::habsize::snm::read_curve $fileqb $vdd]
    set curvea [::habsize::snm::rotate $pointsq q]
    set pairs [::habsize::snm::separation $curvea [::habsize::snm::rotate $pointsqb qb]]
    set result [::habsize::snm::margin_of $mode $pointsq $pointsqb]
    set root [expr {sqrt(2.0)}]

    # lines of each figure: the lobes, or the write's smallest square past
    # the new state's lobe, since the rise to the lobe passes every lower D
    if {$mode eq "write"} {
        set peak [line $pairs [expr {$root * [dict get $result lobe]}] 0]
        set lines [list [line $pairs [expr {$root * [dict get $result wsnm]}] $peak]]
    } else {
        set lines [list [line $pairs [expr {$root * [dict get $result left]}] 0] \
            [line $pairs [expr {-$root * [dict get $result right]}] 0]]
    }
    set squares {}
    foreach index $lines {
        lassign [lindex $pairs $index] u separation
        set va [lindex [::habsize::snm::resample $curvea [list $u]] 0]
        set low [expr {min($va, $va - $separation)}]
        lappend squares [list [expr {($low + $u) / $root}] [expr {($low - $u) / $root}] \
            [expr {abs($separation) / $root}]]
    }
    return [list $result $squares]
}

# index of the first pair from START whose separation is D
proc ::habsize::sheet::line {pairs d start} {
    for {set index $start} {$index < [llength $pairs]} {incr index} {
        if {abs([lindex $pairs $index 1] - $d) <= 1e-12} {
            return $index
        }
    }
    fail "no 45-degree line holds the square of [format %.2f [expr {1e3 * $d / sqrt(2.0)}]] mV"
}

# markdown

proc ::habsize::sheet::cell_text {text} {
    return [string map {| \\| \n { }} $text]
}

proc ::habsize::sheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join [lmap field $row {cell_text $field}] { | }] |"
    }
    return $lines
}

# the specification table's lines
proc ::habsize::sheet::spec_lines {results} {
    set rows {}
    foreach result $results {
        dict with result {}
        set kind [expr {$stretch ? "stretch" : "binding"}]
        set shown [expr {$status eq "not measured" ? "not measured" : "none"}]
        if {$value ne {}} {
            set shown "[number $value] $unit"
            if {[dict exists $result range]} {
                lassign [dict get $result range] low lowwhere high highwhere
                set shown "[number $low] ([spot $lowwhere]) to [number $high] ([spot $highwhere]) $unit"
            }
        }
        set word $status
        if {$reason ne {}} {
            set word "$status: $reason"
        }
        lappend rows [list $name $kind $limit $shown $corner $condition $statistic $word]
    }
    return [table {Row Kind Limit Worst Corner Condition Statistic Status} $rows]
}

# the pick that wrote the sizes: dict of record goal point score corner
# sweep mc command, or "" where no pick has run
proc ::habsize::sheet::pick_record {root cell sizefile} {
    set head [slurp $sizefile]
    if {![regexp {chosen from (sweep-[0-9]+\.csv) and mc (\S+), record (pick-[0-9]+\.txt)} $head -> sweep mc record]} {
        return {}
    }
    set text [slurp [file join $root runs $cell $record]]
    if {![regexp {Generated by `(habsize pick \S+ -goal (\S+)[^`]*)`} $text -> command goal]
            || ![regexp {\nPoint ([0-9]+) is chosen: \S+ ([-0-9.]+)(?: at ([a-z]+))?} $text -> point score corner]} {
        fail "runs/$cell/$record: no goal or chosen point"
    }
    return [dict create record $record goal $goal point $point score $score corner $corner \
        sweep $sweep mc $mc command $command]
}

# the sweep's map of the pick's goal: {series picked xname dirty}, dirty the
# points not clean by drc
proc ::habsize::sheet::sweep_map {root cell config pick} {
    set runs [file join $root runs $cell]
    set sweep [::habsize::pick::sweep [file join $runs [dict get $pick sweep]] $cell]
    set mc {}
    if {[dict get $pick mc] ne "none"} {
        set mc [::habsize::pick::mc [file join $runs [dict get $pick mc]] $cell]
    }
    set goal [::habsize::pick::goal $config $cell $sweep [dict get $pick goal]]
    set points [dict get $sweep points]
    set varied [::habsize::pick::varied $cell [lmap {point entry} $points {dict get $entry sizes}]]
    if {![llength $varied]} {
        fail "[dict get $pick sweep]: no size varies"
    }
    set xname [lindex $varied 0]
    set series [dict create]
    set picked {}
    set dirty {}
    foreach point [lsort -integer [dict keys $points]] {
        set sizes [dict get $points $point sizes]
        lassign [::habsize::pick::score $cell $sweep $mc $point $goal] score at
        if {$score eq {}} {
            continue
        }
        set label [join [lmap name [lrange $varied 1 end] {list $name=[::habsize::sizes::decimal [dict get $sizes $name]]}] { }]
        dict lappend series $label [list [dict get $sizes $xname] $score]
        if {[dict get $points $point drc] ni {clean "not drawn"}} {
            lappend dirty [list [dict get $sizes $xname] $score]
        }
        if {$point == [dict get $pick point]} {
            if {abs($score - [dict get $pick score]) > 0.006} {
                fail "[dict get $pick record]: point $point scored [dict get $pick score], its sweep and mc give [format %.2f $score] now"
            }
            set picked [list [dict get $sizes $xname] $score "point $point, [format %.2f $score]"]
        }
    }
    if {$picked eq {}} {
        fail "[dict get $pick sweep]: no point [dict get $pick point]"
    }
    set list {}
    dict for {label points} $series {
        lappend list [list [expr {$label eq {} ? [dict get $pick goal] : $label}] [lsort -real -index 0 $points]]
    }
    return [list $list $picked $xname $dirty]
}

# a corner's value of a row for a table, or "not run"
proc ::habsize::sheet::at {found corner} {
    if {[dict exists $found $corner]} {
        return [number [dict get $found $corner]]
    }
    return "not run"
}

# every line of the datasheet; plots are drawn into OUT/CELL
proc ::habsize::sheet::document {root cell reportfile report values config rows byname results own pending sizes sizefile differ commit out} {
    variable speeds
    variable roles
    variable width

    set plots [file join $out $cell]
    set folder [file join $root build signoff $cell spec]
    set version [dict get $report version]
    set verdict [dict get $report verdict]
    set missing {}

    # header
    if {[llength $differ]} {
        set lines [list "*Generated by `habsize sheet $cell` from `$reportfile` (signoff $version, SIGNOFF $verdict). STALE: the report's inputs [join $differ {, }] differ from the checked-out files, so no commit is named and the table below may not hold for this tree.*"]
    } else {
        set lines [list "*Generated by `habsize sheet $cell` from `$reportfile` (signoff $version, SIGNOFF $verdict), whose inputs all match the checked-out files of commit $commit. Do not edit.*"]
    }
    set title [string toupper $cell]
    lappend lines {} "# $title datasheet" {} \
        "The $title bitcell on SKY130, judged after extraction by the last `signoff run signoff/$cell.toml`. The figures below are that run's, read from its report and the run folders beside it. Only a run whose verdict is SIGNOFF PASS is signed off, and this one is SIGNOFF $verdict."

    # specification
    set stale [expr {[llength $differ] ? " (stale)" : ""}]
    lappend lines {} "## Specification$stale" {} \
        "Every row of the locked limits, `signoff/$cell.limits.toml`. A binding row gates the sign-off and a stretch row is printed only. The worst figure is the least under a lower bound and the greatest under an upper bound, and a row without a bound gives its range. An unmet or unmeasured row carries its reason from `signoff/pending` word for word, or else the report's own note. A run that prints its figure as failed, as a read whose RBL never falls does, fails its row: the row is unmet, with the worst of its other runs and the count of the failed ones, read from the run folders." {}
    lappend lines {*}[spec_lines $results]
    set summary {}
    foreach kind {binding stretch} {
        set counts [dict create met 0 unmet 0 {not measured} 0 measured 0]
        foreach result $results {
            if {[dict get $result stretch] == ($kind eq "stretch")} {
                dict incr counts [dict get $result status]
            }
        }
        set words [lmap {word count} $counts {expr {$count ? "$count $word" : [continue]}}]
        lappend summary "$kind rows: [join $words {, }]"
    }
    lappend lines {} "[string toupper [string index [join $summary {; }] 0]][string range [join $summary {; }] 1 end]."
    if {[llength $own]} {
        lappend lines {} "### Project rows" {} \
            "Rows that `signoff/$cell.toml` adds to the specification, each a printed stretch row." {}
        lappend lines {*}[spec_lines $own]
    }

    # corners
    set columns {}
    foreach {name label} {hsnm "hsnm (mV)" rsnm "rsnm (mV)" wsnm "wsnm (mV)" write_trip "write trip (mV)" read_delay "read delay (ns)" pattern "pattern (bits)"} {
        if {[dict exists $byname $name] && [dict get $byname $name value] ne {}} {
            lappend columns $name $label
        }
    }
    set header [list Corner NMOS PMOS "Temperature (°C)"]
    foreach {name label} $columns {
        lappend header $label
    }
    set table {}
    dict for {corner entry} [dict get $config corners] {
        set process [dict get $entry process]
        if {![dict exists $speeds $process]} {
            fail "corner $corner: no device speeds for process $process"
        }
        set row [list $corner {*}[dict get $speeds $process] [dict get $entry temp]]
        foreach {name label} $columns {
            lappend row [at [by_corner $values $name [sense [dict get $rows $name]]] $corner]
        }
        lappend table $row
    }
    lappend lines {} "## Corners" {} \
        "In this kit's models sf is the fast-NMOS, slow-PMOS corner and fs the slow-NMOS, fast-PMOS one. Each figure is the row's worst at the corner: mean-3σ for the margins, the slowest sample for the read delay, and the nominal run for the write trip and the pattern." {}
    lappend lines {*}[table $header $table]

    # write margin on the rail line
    if {[dict exists $byname wsnm] && [dict exists $rows wsnm_at_rail]} {
        set count [dict get $rows wsnm_at_rail samples]
        set counts [rail_counts $values wsnm_at_rail $count]
        set mismatch [by_corner $values wsnm min]
        set nominal [by_corner $values wsnm_nominal min]
        set trip [by_corner $values write_trip min]
        set table {}
        foreach corner [dict keys [dict get $config corners]] {
            if {![dict exists $counts $corner]} {
                continue
            }
            set marked [dict get $counts $corner]
            lappend table [list $corner [at $mismatch $corner] [at $nominal $corner] "$marked of $count" \
                [expr {$marked ? "upper bound" : "interior"}] [at $trip $corner]]
        }
        set worst [dict get $byname wsnm corner]
        set marked [expr {[dict exists $counts $worst] ? [dict get $counts $worst] : 0}]
        lappend lines {} "## Write margin on the rail line" {} \
            "Where the gap between the write butterfly's curves still narrows at the rail, the square on the last line that meets both curves is the write figure. It is an upper bound on the square, because noise past the rail can close the curves further (design review R11). The share of samples marked so comes from the project row wsnm_at_rail of the same runs, and the write trip of the same corner stands beside it, since it sets PG directly against the pull-up of Q. The noise-source method finds no write flip at any corner, marked or not, because PX's gate is on VSS outside the loop that the sources open, so it is no evidence here and stays a listed miss (design review R16)." {} \
            "The wsnm row falls at $worst, where $marked of $count samples are on the rail line." {}
        lappend lines {*}[table {Corner "wsnm mean-3σ (mV)" "wsnm nominal (mV)" "Samples on the rail line" Square "Write trip (mV)"} $table]
    }

    # sizes and the pick
    set pick [pick_record $root $cell $sizefile]
    set table {}
    foreach {pair names role} [dict get $roles $cell] {
        lappend table [list $names $role [string map {sky130_fd_pr__ {}} [::habsize::sizes::device $cell $pair]] \
            [::habsize::sizes::decimal [dict get $sizes w$pair]] [::habsize::sizes::decimal [dict get $sizes l$pair]]]
    }
    lappend lines {} "## Sizes" {} "From `sizes/$cell.param`." {}
    lappend lines {*}[table {Device Role Type "W (um)" "L (um)"} $table]
    if {$pick ne {}} {
        set where [expr {[dict get $pick corner] eq {} ? {} : " at [dict get $pick corner]"}]
        lappend lines {} "The sizes were chosen by `[dict get $pick command]`, record `runs/$cell/[dict get $pick record]`: point [dict get $pick point] of [dict get $pick sweep], [dict get $pick goal] [dict get $pick score] mV$where, with the sigma of [dict get $pick mc]."
    } else {
        lappend lines {} "The size file's head names no `habsize pick` record."
    }

    # devices
    set types [dict create]
    foreach {pair names role} [dict get $roles $cell] {
        dict lappend types [string map {sky130_fd_pr__ {}} [::habsize::sizes::device $cell $pair]] $names
    }
    set table {}
    dict for {type names} $types {
        switch -- $type {
            nfet_01v8_lvt {set note "low-threshold NMOS"}
            pfet_01v8_lvt {set note "low-threshold PMOS"}
            nfet_01v8 {set note "standard-threshold NMOS, the read stack's higher-threshold device, since SKY130 has no high-threshold nfet"}
            default {set note {}}
        }
        lappend table [list $type [join $names {, }] $note]
    }
    lappend lines {} "## Devices" {} "Every device is a 1.8 V model of the kit's sky130_fd_pr library, run at 1.2 V." {}
    lappend lines {*}[table {Type Devices Note} $table]

    # area and layout
    set figures [dict get $report figures]
    set table {}
    dict for {name entry} [dict get $config cells] {
        set key $name.area_um2
        lappend table [list $name [expr {[dict exists $figures $key] ? [format %.3f [dict get $figures $key]] : "not drawn"}]]
    }
    lappend lines {} "## Area" {} "Bounding boxes of the drawn cells, from the report." {}
    lappend lines {*}[table {Cell "Area (um²)"} $table]
    set gds [file join $root build layout $cell.gds]
    if {![file isfile $gds]} {
        lappend missing "layout.svg: build/layout/$cell.gds is missing"
    } else {
        if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq {}} {
            fail "PYTHON_EXE is not set, so the layout cannot be drawn"
        }
        set script [file join $::habsize::sheet::here render.py]
        if {[catch {exec $::env(PYTHON_EXE) $script $gds [file join $plots layout.svg] $reportfile 2>@1} output]} {
            regsub {\nchild process exited abnormally$} $output {} output
            fail "[lindex [split [string trim $output] \n] end]"
        }
        lappend lines {} "!\[layout of the $cell bitcell]($cell/layout.svg)" {} \
            "The bitcell's GDS, `build/layout/$cell.gds`, drawn by KLayout layer by layer."
    }

    # faults
    set items [expr {[dict exists $report checks faults items] ? [dict get $report checks faults items] : {}}]
    set table {}
    foreach fault [dict get $config faults] {
        set name [dict get $fault name]
        set check [expr {[dict exists $fault fails] ? [dict get $fault fails] : "says \"[dict get $fault says]\""}]
        set item {}
        foreach candidate $items {
            if {[dict get $candidate name] eq $name} {
                set item $candidate
            }
        }
        if {$item eq {}} {
            fail "fault $name has no entry in report.json"
        }
        set caught [expr {[dict get $item status] eq "pass" ? "caught" : "not caught"}]
        set text [string map [list $root/ {}] [dict get $item text]]
        set why [reason $pending $cell faults $name]
        if {$caught eq "not caught" && $why ne {}} {
            set text "$text. Pending: $why"
        }
        lappend table [list $name $check $caught $text]
    }
    lappend lines {} "## Faults" {} "Each planted fault is a patch that signoff applies to a copy of the project, and the named check must fail on it." {}
    lappend lines {*}[table {Fault Check Result Figure} $table]

    # butterflies
    lappend lines {} "## Plots"
    set vdd [dict get [lindex [dict values [dict get $config corners]] 0] vdd]
    foreach {mode name} {hold hsnm read rsnm write wsnm} {
        if {![dict exists $byname $name] || [dict get $byname $name corner] eq {}} {
            lappend missing "butterfly_$mode.svg: the $name row has no figure"
            continue
        }
        set corner [dict get $byname $name corner]
        set run [file join $folder snm $corner]
        set fileq [file join $run snm_${mode}_1v2_q.txt]
        set fileqb [file join $run snm_${mode}_1v2_qb.txt]
        lassign [squares $mode $fileq $fileqb $vdd] result boxes
        set printed [dict get [::habsize::run::figures $run] $name]
        set side [expr {1e3 * [dict get $result [expr {$mode eq "write" ? "wsnm" : "snm"}]]}]
        if {abs($side - $printed) > 0.006} {
            fail "$run: the curves give $name [format %.2f $side] mV, the run printed $printed"
        }
        set curves [list [list "Q forced" [::habsize::snm::read_curve $fileq $vdd]] \
            [list "QB forced" [lmap point [::habsize::snm::read_curve $fileqb $vdd] {lreverse $point}]]]
        set squares [lmap box $boxes {list {*}$box "[format %.1f [expr {1e3 * [lindex $box 2]}]] mV"}]
        ::habsize::plot::butterfly [file join $plots butterfly_$mode.svg] $reportfile \
            "$mode butterfly at $corner, nominal devices" $curves $squares
        lappend lines {} "!\[$mode butterfly at $corner]($cell/butterfly_$mode.svg)"
    }
    lappend lines {} "The butterflies are the curve files of the nominal run at each row's worst corner, with the square of each lobe drawn in, and for the write the smallest square across the gap."

    # histograms
    foreach name {hsnm rsnm wsnm} {
        if {![dict exists $byname $name] || [dict get $byname $name corner] eq {}} {
            lappend missing "histogram_$name.svg: the $name row has no figure"
            continue
        }
        set row [dict get $rows $name]
        set corner [dict get $byname $name corner]
        set count [dict get $row samples]
        lassign [split [dict get $row figure] .] bench figure
        set list [lmap sample [samples $folder $bench $corner $count] {dict get $sample $figure}]
        set stats [::habsize::table::stats $list]
        set low [dict get $stats low]
        if {abs($low - [dict get $byname $name value]) > 1e-6 * abs($low)} {
            fail "$name at $corner: the run folders give mean-3σ $low, values.csv [dict get $byname $name value]"
        }
        set marks [list [list "mean [format %.1f [dict get $stats mean]]" [dict get $stats mean]] \
            [list "mean-3σ [format %.1f $low]" $low] [list "limit [dict get $row min]" [dict get $row min]]]
        ::habsize::plot::histogram [file join $plots histogram_$name.svg] $reportfile \
            "$name over $count samples at $corner" "$name (mV)" $list $width $marks
        lappend lines {} "!\[$name histogram at $corner]($cell/histogram_$name.svg)"
    }
    lappend lines {} "Histograms in [number $width] mV bins of the samples at each row's worst corner, read from the run folders. Their mean-3σ is the row's figure."

    # read delay and droop against corner
    foreach {name plain labels ylabel} {
        read_delay "read delay" {read_delay "every sample" read_delay_nominal "nominal"} "tread (ns)"
        rbl_droop "RBL droop at 85 °C" {rbl_droop "1.2 V, every sample" rbl_droop_0v9 "0.9 V, every sample"} "droop (mV)"
    } {
        if {![dict exists $values $name]} {
            lappend missing "$name.svg: the $name row has no figure"
            continue
        }
        set series {}
        foreach {row label} $labels {
            if {[dict exists $values $row]} {
                lappend series [list $label [lmap entry [dict get $values $row] {list [lindex [place [lindex $entry 0]] 0] [lindex $entry 1]}]]
            }
        }
        set row [dict get $rows $name]
        set bound [expr {[dict exists $row max] ? [list "limit [dict get $row max] [dict get $row unit]" [dict get $row max]] : {}}]
        ::habsize::plot::corners [file join $plots $name.svg] $reportfile "$plain against corner" $ylabel $series $bound
        lappend lines {} "!\[$plain against corner]($cell/$name.svg)"
    }

    # leakage against temperature
    if {[dict exists $values hold_leakage]} {
        set series [dict create]
        foreach entry [dict get $values hold_leakage] {
            lassign $entry where value
            if {![regexp {temp=([-0-9.]+)} $where -> temp]} {
                fail "hold_leakage at $where: no temperature"
            }
            dict lappend series [lindex [place $where] 0] [list $temp $value]
        }
        set list {}
        dict for {corner points} $series {
            lappend list [list $corner [lsort -real -index 0 $points]]
        }
        ::habsize::plot::map [file join $plots leakage.svg] $reportfile "hold leakage against temperature" \
            "temperature (°C)" "ileak (pA)" $list {} log
        lappend lines {} "!\[hold leakage against temperature]($cell/leakage.svg)"
    } elseif {[dict exists $byname hold_leakage]} {
        lappend missing "leakage.svg: hold_leakage is not measured ([dict get $byname hold_leakage reason])"
    }

    # the sweep's map of the goal
    if {$pick ne {}} {
        lassign [sweep_map $root $cell $config $pick] series picked xname dirty
        set marked [expr {[llength $dirty] ? [list "not clean by drc" $dirty] : {}}]
        ::habsize::plot::map [file join $plots sweep_map.svg] $reportfile \
            "[dict get $pick goal] over [dict get $pick sweep], worst corner" "$xname (um)" "[dict get $pick goal] (mV)" $series $picked linear $marked
        lappend lines {} "!\[sweep map of [dict get $pick goal]]($cell/sweep_map.svg)" {} \
            "The goal of `runs/$cell/[dict get $pick record]` at every point of [dict get $pick sweep], computed as the pick computes it, with the chosen point marked. [llength $dirty] of the points shown fail the kit's DRC[expr {[llength $dirty] ? {, are crossed} : {}}], and the pick does not rank them."
    } else {
        lappend missing "sweep_map.svg: sizes/$cell.param names no pick record"
    }
    if {[llength $missing]} {
        lappend lines {} "Left out:" {}
        foreach line $missing {
            lappend lines "- $line"
        }
    }

    # open items
    lappend lines {} "## Open items" {} "The rows of `signoff/pending`. No release is cut while the list holds a row." {}
    lappend lines {*}[table {Item Reason} $pending]
    return $lines
}

proc ::habsize::sheet::main {root arguments} {
    variable roles

    set options [options $arguments]
    set cell [dict get $options cell]
    if {[dict get $options root] ne {}} {
        set root [file normalize [dict get $options root]]
    }
    if {![dict exists $roles $cell]} {
        fail "unknown cell $cell; known: [join [dict keys $roles] {, }]"
    }

    # inputs, every one read before anything is written
    set folder [file join $root build signoff $cell]
    set reportfile [file join build signoff $cell report.json]
    set report [report [file join $root $reportfile]]
    set values [values [file join $folder spec values.csv]]
    set limits {}
    foreach {table row where} [::habsize::config::parse [file join $root signoff $cell.limits.toml]] {
        if {$table eq "spec"} {
            lappend limits $row
        }
    }
    if {![llength $limits]} {
        fail "signoff/$cell.limits.toml: no row"
    }
    set config [::habsize::config::read $root signoff/$cell.toml]
    set pending [pending [file join $root signoff pending]]
    set sizefile [file join $root sizes $cell.param]
    set sizes [::habsize::sizes::read $sizefile $cell]
    set differ [stale $root [dict get $report inputs]]
    set commit {}
    if {![llength $differ]} {
        set commit [commit $root]
    }

    # specification, then the project's own rows
    set locked [lmap row $limits {dict get $row name}]
    set runs [file join $folder spec]
    set results [lmap row $limits {row $row $report $values $pending $cell $runs $config}]
    set own {}
    foreach row [dict get $config specs] {
        if {[dict get $row name] ni $locked} {
            lappend own [row $row $report $values $pending $cell $runs $config]
        }
    }
    set byname [dict create]
    foreach result [concat $results $own] {
        dict set byname [dict get $result name] $result
    }
    set rowsbyname [dict create]
    foreach row [dict get $config specs] {
        dict set rowsbyname [dict get $row name] $row
    }

    set temporary [file join $root doc datasheet .$cell.[pid]]
    file delete -force $temporary
    file mkdir [file join $temporary $cell]
    set status [catch {
        set lines [document $root $cell $reportfile $report $values $config $rowsbyname \
            $byname $results $own $pending $sizes $sizefile $differ $commit $temporary]
        set channel [open [file join $temporary $cell.md] w]
        fconfigure $channel -encoding utf-8
        puts -nonewline $channel [join $lines \n]\n
        close $channel
    } message options]
    if {$status} {
        file delete -force $temporary
        return -options $options $message
    }

    # into place: the plots' folder, then the sheet
    set target [file join $root doc datasheet]
    set old [file join $target .$cell.old.[pid]]
    if {[file exists [file join $target $cell]]} {
        file rename [file join $target $cell] $old
    }
    file rename [file join $temporary $cell] [file join $target $cell]
    file rename -force [file join $temporary $cell.md] [file join $target $cell.md]
    file delete -force $old $temporary
    set word [expr {[llength $differ] ? "stale, [llength $differ] inputs differ" : "commit $commit"}]
    puts "habsize sheet: wrote doc/datasheet/$cell.md and [llength [glob -nocomplain -directory [file join $target $cell] *]] plots ($word)"
}

package provide habsize::sheet 0.1
