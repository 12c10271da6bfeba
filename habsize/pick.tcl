# habsize pick: the sizes of the last sweep that best meet a goal
#
# Every binding row of the cell that the sweep measures is judged at each
# point and corner. Mean-3σ comes from the point's own mismatch samples where
# the sweep has them, else from the point's nominal figure and the last mc's
# sigma scaled by Pelgrom's law to the point's device areas.

package require Tcl 8.6
package require cmdline
package require habsize::sizes
package require habsize::config
package require habsize::run
package require habsize::table

namespace eval ::habsize::pick {
    # devices whose mismatch sets a figure, by cell
    variable devices {
        ppn10t {
            snm.hsnm*    {pd pu px}
            snm.rsnm*    {pd pu px}
            snm.wsnm*    {pd pu px pg}
            write_trip.* {pd pu px pg}
        }
        sram6t {
            snm.hsnm*    {pd pu}
            snm.rsnm*    {pd pu pg}
            snm.wsnm*    {pd pu pg}
            write_trip.* {pd pu pg}
        }
    }
    variable shown 10 ;# points in the ranking
}

proc ::habsize::pick::fail {message} {
    return -code error -level 1 -errorcode {HABSIZE PICK} $message
}

proc ::habsize::pick::usage {} {
    return "usage: habsize pick CELL -goal GOAL ?-max-area UM2? ?-from FOLDER? ?-out FOLDER?"
}

proc ::habsize::pick::options {arguments} {
    if {[llength $arguments] < 1 || [string index [lindex $arguments 0] 0] eq "-"} {
        fail [usage]
    }
    set arguments [lassign $arguments cell]
    set options [dict create cell $cell goal {} max-area {} from {} out {}]
    while {[set status [::cmdline::getopt arguments {goal.arg max-area.arg from.arg out.arg} option value]] > 0} {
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
    if {[dict get $options goal] eq {}} {
        fail "-goal is missing; [usage]"
    }
    set bound [dict get $options max-area]
    if {$bound ne {}} {
        if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $bound] || [scan $bound %f value] != 1 || $value <= 0} {
            fail "-max-area $bound is not a positive number of um2"
        }
        dict set options max-area $value
    }
    return $options
}

# the highest-numbered PREFIX-N.csv of a folder, or ""
proc ::habsize::pick::last {folder prefix} {
    set number [expr {[::habsize::table::next_number $folder $prefix csv] - 1}]
    if {$number == 0} {
        return {}
    }
    return [file join $folder $prefix-$number.csv]
}

proc ::habsize::pick::number {file row column value} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]
            || [scan $value %g parsed] != 1} {
        fail "$file: row $row, $column is not a number: \"$value\""
    }
    return $parsed
}

# a table row as column -> value
proc ::habsize::pick::fields {header row} {
    set fields [dict create]
    foreach name $header value $row {
        dict set fields $name $value
    }
    return $fields
}

# a drc verdict of the sweep table: clean, "not drawn" or the rules broken
proc ::habsize::pick::drc {file row text area} {
    if {$text eq "clean" || $text eq "not drawn"} {
        set verdict $text
    } elseif {[regexp {^not clean: (\S+(?: \S+)*)$} $text -> rules]} {
        set verdict [list $rules]
    } else {
        fail "$file: row $row, drc verdict \"$text\" is neither clean, not clean nor not drawn"
    }
    if {($verdict eq "not drawn") != ($area eq "not drawn")} {
        fail "$file: row $row, drc \"$text\" with area \"$area\""
    }
    return $verdict
}

# sweep: dict of corners, columns (figures), points (number -> sizes area
# drc nominal samples), samples (1 where the sweep has mismatch samples);
# with verdicts 0 a table without drc reads as "not judged", for a check of
# the estimate that ranks nothing
proc ::habsize::pick::sweep {file cell {verdicts 1}} {
    lassign [::habsize::table::read $file] header rows
    set names [::habsize::sizes::params $cell]
    set area $cell.area_um2
    set sampled [expr {"sample" in $header}]
    set lead [concat point $names corner]
    if {$sampled} {
        lappend lead sample seed
    }
    if {[lrange $header 0 [llength $lead]-1] ne $lead || $area ni [lrange $header end-1 end]} {
        fail "$file: not a sweep of $cell; its header must begin [join $lead ,] and end $area,$cell.drc"
    }
    set judged [expr {[lindex $header end] eq "$cell.drc"}]
    if {!$judged && $verdicts} {
        fail "$file: no drc verdicts, the sweep did not judge its points by the kit's rules; sweep again"
    }
    set columns [lrange $header [llength $lead] end-[expr {$judged ? 2 : 1}]]
    if {![llength $columns]} {
        fail "$file: no figure column"
    }
    if {![llength $rows]} {
        fail "$file: no rows"
    }
    set points [dict create]
    set values [dict create]
    set corners {}
    set line 1
    foreach row $rows {
        incr line
        set fields [fields $header $row]
        set point [dict get $fields point]
        if {![regexp {^[1-9][0-9]*$} $point]} {
            fail "$file: row $line, point \"$point\" is not a point number"
        }
        set corner [dict get $fields corner]
        if {$corner eq {}} {
            fail "$file: row $line has no corner"
        }
        if {$corner ni $corners} {
            lappend corners $corner
        }
        set sizes [dict create]
        foreach name $names {
            dict set sizes $name [number $file $line $name [dict get $fields $name]]
        }
        set drawn [dict get $fields $area]
        set verdict "not judged"
        if {$judged} {
            set verdict [drc $file $line [dict get $fields $cell.drc] $drawn]
        }
        if {$drawn ne "not drawn"} {
            set drawn [number $file $line $area $drawn]
        }
        if {[dict exists $points $point]} {
            if {[dict get $points $point sizes] ne $sizes || [dict get $points $point area] ne $drawn
                    || [dict get $points $point drc] ne $verdict} {
                fail "$file: row $line, point $point has other sizes, another area or another drc verdict than its first row"
            }
        } else {
            dict set points $point [dict create sizes $sizes area $drawn drc $verdict nominal {} samples {}]
        }
        set figures [dict create]
        foreach column $columns {
            dict set figures $column [number $file $line $column [dict get $fields $column]]
        }
        set sample nominal
        if {$sampled} {
            set sample [dict get $fields sample]
        }
        if {$sample eq "nominal"} {
            if {[dict exists $points $point nominal $corner]} {
                fail "$file: row $line, point $point at $corner has a second nominal row"
            }
            dict set points $point nominal $corner $figures
        } elseif {[regexp {^[0-9]+$} $sample]} {
            foreach column $columns {
                dict lappend values [list $point $corner,$column] [dict get $figures $column]
            }
        } else {
            fail "$file: row $line, sample \"$sample\" is neither nominal nor a sample number"
        }
    }
    dict for {key list} $values {
        lassign $key point where
        dict set points $point samples $where $list
    }
    dict for {point entry} $points {
        foreach corner $corners {
            if {![dict exists $entry nominal $corner]} {
                fail "$file: point $point has no nominal row at $corner"
            }
        }
    }
    return [dict create file $file corners $corners columns $columns points $points samples $sampled]
}

# mc: dict of file, sizes, corners, columns, stats (corner,column -> stats)
proc ::habsize::pick::mc {file cell} {
    lassign [::habsize::table::read $file] header rows
    set names [::habsize::sizes::params $cell]
    set lead [concat sample seed corner $names]
    if {[lrange $header 0 [llength $lead]-1] ne $lead} {
        fail "$file: not a Monte Carlo of $cell with its sizes; its header must begin [join $lead ,]"
    }
    set columns [lrange $header [llength $lead] end]
    set sizes {}
    set corners {}
    set values [dict create]
    set line 1
    foreach row $rows {
        incr line
        set fields [fields $header $row]
        set own [dict create]
        foreach name $names {
            dict set own $name [number $file $line $name [dict get $fields $name]]
        }
        if {$sizes eq {}} {
            set sizes $own
        } elseif {$own ne $sizes} {
            fail "$file: row $line has other sizes than the first row"
        }
        set corner [dict get $fields corner]
        if {$corner ni $corners} {
            lappend corners $corner
        }
        foreach column $columns {
            dict lappend values $corner,$column [number $file $line $column [dict get $fields $column]]
        }
    }
    if {$sizes eq {}} {
        fail "$file: no rows"
    }
    set stats [dict create]
    dict for {key list} $values {
        if {[catch {::habsize::table::stats $list} found]} {
            fail "$file: $key: $found"
        }
        dict set stats $key $found
    }
    return [dict create file $file sizes $sizes corners $corners columns $columns stats $stats]
}

# the column of a figure's short name, such as rsnm for snm.rsnm
proc ::habsize::pick::column {columns name} {
    set found [lsearch -all -inline -glob $columns *.$name]
    if {[llength $found] == 1} {
        return [lindex $found 0]
    }
    return {}
}

# goal: dict of name, kind (area or 3s) and column
proc ::habsize::pick::goal {config cell sweep text} {
    set columns [dict get $sweep columns]
    set known {area}
    foreach column $columns {
        if {[::habsize::config::sense $config $column] eq "min"} {
            lappend known [lindex [split $column .] end]_3s
        }
    }
    if {$text eq "area"} {
        return [dict create name area kind area column $cell.area_um2]
    }
    if {![regexp {^(.+)_3s$} $text -> name] || [set column [column $columns $name]] eq {}} {
        fail "unknown goal $text; goals of [file tail [dict get $sweep file]]: [join $known {, }]"
    }
    if {[::habsize::config::sense $config $column] ne "min"} {
        fail "goal $text: no row bounds $column from below, so mean-3σ does not rank it; goals: [join $known {, }]"
    }
    return [dict create name $text kind 3s column $column]
}

# binding rows of the cell: {judged notjudged}, each row a dict of the spec
# entry with its kind: area, nominal or 3sigma
proc ::habsize::pick::rows {config cell sweep} {
    set judged {}
    set skipped {}
    foreach row [dict get $config specs] {
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            continue
        }
        set name [dict get $row name]
        set figure [dict get $row figure]
        set on [::habsize::config::row_cell $row $cell]
        if {$on ne $cell} {
            lappend skipped $name "judges $on, which the sweep does not simulate"
            continue
        }
        if {[dict exists $row at]} {
            lappend skipped $name "is set at [join [lmap {key value} [dict get $row at] {list $key=$value}] {, }], a condition the sweep does not run"
            continue
        }
        if {$figure eq "$cell.area_um2"} {
            dict set row kind area
            lappend judged $row
            continue
        }
        if {$figure ni [dict get $sweep columns]} {
            fail "[file tail [dict get $sweep file]] lacks $figure of the binding row $name"
        }
        set corners [expr {[dict exists $row corners] ? [dict get $row corners] : [dict get $sweep corners]}]
        foreach corner $corners {
            if {$corner ni [dict get $sweep corners]} {
                fail "[file tail [dict get $sweep file]] lacks corner $corner of the binding row $name"
            }
        }
        dict set row corners $corners
        if {![dict exists $row min]} {
            fail "binding row $name is not bounded from below, which the pick does not judge"
        }
        if {![dict exists $row samples]} {
            dict set row kind nominal
        } elseif {[dict exists $row statistic] && [dict get $row statistic] eq "3sigma"} {
            dict set row kind 3sigma
        } else {
            fail "binding row $name judges its samples other than by mean-3σ, which the pick does not estimate"
        }
        lappend judged $row
    }
    return [list $judged $skipped]
}

# sigma of a point from the mc by Pelgrom's law, equal shares of the devices
proc ::habsize::pick::scale {cell column from to} {
    variable devices
    set pairs {}
    dict for {pattern list} [dict get $devices $cell] {
        if {[string match $pattern $column]} {
            set pairs $list
            break
        }
    }
    if {![llength $pairs]} {
        fail "no devices are known to set $column, so its sigma cannot be scaled"
    }
    set sum 0.0
    foreach pair $pairs {
        set before [expr {[dict get $from w$pair] * [dict get $from l$pair]}]
        set after [expr {[dict get $to w$pair] * [dict get $to l$pair]}]
        set sum [expr {$sum + $before / $after}]
    }
    return [expr {sqrt($sum / [llength $pairs])}]
}

# statistics of a figure at a point and corner: mean, sigma, low, high, source
proc ::habsize::pick::estimate {cell sweep mc point corner column} {
    set entry [dict get $sweep points $point]
    if {[dict exists $entry samples $corner,$column]} {
        set list [dict get $entry samples $corner,$column]
        if {[catch {::habsize::table::stats $list} stats]} {
            fail "[file tail [dict get $sweep file]]: point $point at $corner, $column: $stats"
        }
        dict set stats source samples
        return $stats
    }
    if {$mc eq {}} {
        fail "no mc: [file tail [dict get $sweep file]] has no mismatch samples of $column at point $point"
    }
    if {![dict exists $mc stats $corner,$column]} {
        fail "[file tail [dict get $mc file]] lacks $column at $corner"
    }
    set mean [dict get $entry nominal $corner $column]
    set factor [scale $cell $column [dict get $mc sizes] [dict get $entry sizes]]
    set sigma [expr {[dict get $mc stats $corner,$column sigma] * $factor}]
    return [dict create mean $mean sigma $sigma low [expr {$mean - 3 * $sigma}] \
        high [expr {$mean + 3 * $sigma}] source pelgrom factor $factor]
}

# the figure of a row at a point and corner
proc ::habsize::pick::figure {cell sweep mc point corner row} {
    set column [dict get $row figure]
    if {[dict get $row kind] eq "nominal"} {
        return [dict get $sweep points $point nominal $corner $column]
    }
    return [dict get [estimate $cell $sweep $mc $point $corner $column] low]
}

# the sweep's corners in the configuration's order, others after them
proc ::habsize::pick::ordered {known corners} {
    set first [lmap corner $known {expr {$corner in $corners ? $corner : [continue]}}]
    set rest [lmap corner $corners {expr {$corner ni $known ? $corner : [continue]}}]
    return [concat $first $rest]
}

# a row at a point: {met worst-value worst-corner}, the first of the row's
# corners where the worst is equal
proc ::habsize::pick::judge {cell sweep mc point row} {
    if {[dict get $row kind] eq "area"} {
        set area [dict get $sweep points $point area]
        if {$area eq "not drawn"} {
            return [list 0 "not drawn" {}]
        }
        return [list [expr {$area <= [dict get $row max] + 1e-9}] $area {}]
    }
    set worst {}
    foreach corner [dict get $row corners] {
        set value [figure $cell $sweep $mc $point $corner $row]
        if {$worst eq {} || $value < $worst} {
            set worst $value
            set at $corner
        }
    }
    return [list [expr {$worst >= [dict get $row min]}] $worst $at]
}

# the goal's score at a point: {value corner}, the worst over the sweep's corners
proc ::habsize::pick::score {cell sweep mc point goal} {
    if {[dict get $goal kind] eq "area"} {
        return [list [dict get $sweep points $point area] {}]
    }
    set worst {}
    foreach corner [dict get $sweep corners] {
        set value [dict get [estimate $cell $sweep $mc $point $corner [dict get $goal column]] low]
        if {$worst eq {} || $value < $worst} {
            set worst $value
            set at $corner
        }
    }
    return [list $worst $at]
}

# is a better than b: goal first, then the smaller area, then the lower point
proc ::habsize::pick::better {goal a b} {
    foreach key {score area point} {
        set x [dict get $a $key]
        set y [dict get $b $key]
        if {$x == $y} {
            continue
        }
        if {$key eq "score" && [dict get $goal kind] eq "3s"} {
            return [expr {$x > $y}]
        }
        return [expr {$x < $y}]
    }
    return 0
}

proc ::habsize::pick::compare {goal a b} {
    if {[better $goal $a $b]} {
        return -1
    }
    if {[better $goal $b $a]} {
        return 1
    }
    return 0
}

proc ::habsize::pick::format_value {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format %.2f $value]
}

# every point judged: list of dicts point, sizes, area, score, at, rows, in, why
proc ::habsize::pick::judge_all {cell sweep mc goal judged bound} {
    set results {}
    dict for {point entry} [dict get $sweep points] {
        set area [dict get $entry area]
        set verdicts {}
        set misses {}
        foreach row $judged {
            lassign [judge $cell $sweep $mc $point $row] met worst at
            lappend verdicts [dict get $row name] [list $met $worst $at]
            if {!$met} {
                set where [expr {$at eq {} ? {} : " at $at"}]
                lappend misses "misses [dict get $row name] ([format_value $worst]$where)"
            }
        }
        if {$bound ne {} && ($area eq "not drawn" || $area > $bound + 1e-9)} {
            lappend misses "area [format_value $area] um2 over -max-area [format_value $bound]"
        }
        if {$area eq "not drawn" && [dict get $goal kind] eq "area"} {
            set score {}
            set at {}
        } else {
            lassign [score $cell $sweep $mc $point $goal] score at
        }
        lappend results [dict create point $point sizes [dict get $entry sizes] \
            area [expr {$area eq "not drawn" ? Inf : $area}] drawn [expr {$area ne "not drawn"}] \
            score $score at $at rows $verdicts in [expr {![llength $misses]}] why $misses \
            clean [expr {[dict get $entry drc] eq "clean"}] drc [dict get $entry drc]]
    }
    return $results
}

# size names whose value differs between the points' sizes
proc ::habsize::pick::varied {cell sizes} {
    set varied {}
    foreach name [::habsize::sizes::params $cell] {
        if {[llength [lsort -unique -real [lmap entry $sizes {dict get $entry $name}]]] > 1} {
            lappend varied $name
        }
    }
    return $varied
}

# words of a point's sizes that differ from another's
proc ::habsize::pick::differ {a b} {
    set words {}
    dict for {name value} $a {
        if {$value != [dict get $b $name]} {
            lappend words $name=[::habsize::sizes::decimal $value]
        }
    }
    return $words
}

proc ::habsize::pick::main {root arguments} {
    set options [options $arguments]
    dict with options {}
    set bound [dict get $options max-area]
    set from [expr {$from eq {} ? [file join $root runs $cell] : [file normalize $from]}]
    lassign [::habsize::run::project $root $cell all all] config

    # the last sweep and mc
    set sweepfile [last $from sweep]
    if {$sweepfile eq {}} {
        fail "no sweep-N.csv in $from"
    }
    set sweep [sweep $sweepfile $cell]
    dict set sweep corners [ordered [dict keys [dict get $config corners]] [dict get $sweep corners]]
    set goal [goal $config $cell $sweep $goal]
    lassign [rows $config $cell $sweep] judged skipped
    set needed [expr {[dict get $goal kind] eq "3s"}]
    foreach row $judged {
        if {[dict get $row kind] eq "3sigma"} {
            set needed 1
        }
    }
    set mc {}
    if {$needed && ![dict get $sweep samples]} {
        set mcfile [last $from mc]
        if {$mcfile eq {}} {
            fail "no mc-N.csv in $from, and [file tail $sweepfile] has no mismatch samples"
        }
        set mc [mc $mcfile $cell]
    }

    # judge and rank the points clean by drc
    set results [judge_all $cell $sweep $mc $goal $judged $bound]
    set count [dict size [dict get $sweep points]]
    set dirty [dict create]
    foreach result $results {
        if {[dict get $result drc] ni {clean "not drawn"}} {
            dict lappend dirty [lindex [dict get $result drc] 0] [dict get $result point]
        }
    }
    set clean [lmap result $results {expr {[dict get $result clean] ? $result : [continue]}}]
    if {![llength $clean]} {
        fail "no point of [file tail $sweepfile] is clean by drc ($count points)"
    }
    set ranked [lsort -command [list ::habsize::pick::compare $goal] \
        [lmap result $clean {expr {[dict get $result score] eq {} ? [continue] : $result}}]]
    set eligible [lmap result $ranked {expr {[dict get $result in] ? $result : [continue]}}]
    if {![llength $eligible]} {
        set best [lindex $ranked 0]
        set reason {}
        if {$best ne {}} {
            set reason "; the best for [dict get $goal name], point [dict get $best point], [join [dict get $best why] {, }]"
        }
        fail "no point of [file tail $sweepfile] clean by drc meets every judged row[expr {$bound eq {} ? {} : " within -max-area [format_value $bound] um2"}] ([llength $clean] of $count points clean)$reason"
    }
    set winner [lindex $eligible 0]
    set runner [lindex $eligible 1]

    # record
    set out [expr {$out eq {} ? {} : [file normalize $out]}]
    set recordfolder [expr {$out eq {} ? [file join $root runs $cell] : $out}]
    set sizefile [expr {$out eq {} ? [file join $root sizes $cell.param] : [file join $out $cell.param]}]
    if {[catch {file mkdir $recordfolder} message]} {
        fail "-out [dict get $options out]: $message"
    }
    set number [::habsize::table::next_number $recordfolder pick txt]
    set record [file join $recordfolder pick-$number.txt]
    set typed [::habsize::run::typed [lrange $arguments 1 end]]
    set command [join [concat habsize pick $cell $typed] { }]
    set mcname [expr {$mc eq {} ? "none" : [file tail [dict get $mc file]]}]
    set lines [list "# habsize pick $cell, run pick-$number" {} \
        "Generated by `$command` from [file tail $sweepfile] ($count points at [join [dict get $sweep corners] {, }]) and mc $mcname."]
    if {[dict get $sweep samples]} {
        lappend lines "Mean-3σ is taken from each point's own mismatch samples in the sweep."
    } elseif {$mc ne {}} {
        set words [lmap {name value} [dict get $mc sizes] {list $name=[::habsize::sizes::decimal $value]}]
        lappend lines "Mean-3σ is the point's nominal figure less three times the sigma of [file tail [dict get $mc file]] at the same corner, scaled by Pelgrom's law from its sizes ([join $words { }]) to the point's."
    }
    set drawn [llength [lmap result $results {expr {[dict get $result drawn] ? 1 : [continue]}}]]
    lappend lines {} "Only points clean by signoff's drc, which the sweep ran on each drawing, are ranked: [llength $clean] of $drawn drawn points ($count in the sweep)."
    dict for {rules list} $dirty {
        lappend lines "Not clean, breaking [join $rules {, }]: [llength $list] point[expr {[llength $list] == 1 ? {} : {s}}], [join [lsort -integer $list] {, }]."
    }
    lappend lines {} "Judged binding rows: [join [lmap row $judged {dict get $row name}] {, }]."
    foreach {name reason} $skipped {
        lappend lines "Not judged by the pick: $name, which $reason."
    }
    set winnerpoint [dict get $winner point]
    lappend lines {} "## Ranking" {} \
        "The best [expr {min($::habsize::pick::shown, [llength $ranked])}] of [llength $ranked] clean points by [dict get $goal name], worst corner in parentheses." {} \
        "| rank | point | sizes varied | area (um2) | [dict get $goal name] | rows met | rows missed | chosen |" \
        "|---|---|---|---|---|---|---|---|"
    set varied [varied $cell [lmap result $results {dict get $result sizes}]]
    set rank 0
    foreach result [lrange $ranked 0 [expr {$::habsize::pick::shown - 1}]] {
        incr rank
        set words [lmap name $varied {list $name=[::habsize::sizes::decimal [dict get $result sizes $name]]}]
        set met {}
        dict for {name verdict} [dict get $result rows] {
            if {[lindex $verdict 0]} {
                lappend met $name
            }
        }
        set area "not drawn"
        if {[dict get $result drawn]} {
            set area [format_value [dict get $result area]]
        }
        set at [dict get $result at]
        set score "[format_value [dict get $result score]][expr {$at eq {} ? {} : " ($at)"}]"
        set chosen [expr {[dict get $result point] == $winnerpoint ? "yes" : ""}]
        lappend lines "| $rank | [dict get $result point] | [join $words { }] | $area | $score | [join $met {, }] | [join [dict get $result why] {; }] | $chosen |"
    }

    # why the winner won
    set reasons {}
    foreach result $ranked {
        if {[dict get $result point] == $winnerpoint} {
            break
        }
        lappend reasons "point [dict get $result point] scores better ([format_value [dict get $result score]]) but [join [dict get $result why] {, }]"
    }
    if {$runner ne {}} {
        set gap [expr {abs([dict get $winner score] - [dict get $runner score])}]
        if {$gap > 0} {
            lappend reasons "the next point within bounds, [dict get $runner point], scores [format_value [dict get $runner score]], [format %.2f $gap] worse"
        } elseif {[dict get $winner area] != [dict get $runner area]} {
            lappend reasons "point [dict get $runner point] scores the same and is larger ([format_value [dict get $runner area]] um2)"
        } else {
            lappend reasons "point [dict get $runner point] scores the same at the same area, and the lower point number is taken"
        }
    }
    set wsizes [dict get $winner sizes]
    set words [lmap {name value} $wsizes {list $name=[::habsize::sizes::decimal $value]}]
    lappend lines {} "## Choice" {} \
        "Point $winnerpoint is chosen: [dict get $goal name] [format_value [dict get $winner score]][expr {[dict get $winner at] eq {} ? {} : " at [dict get $winner at]"}], area [format_value [dict get $winner area]] um2, every judged row met." \
        {} "    [join $words { }]" {}
    foreach reason $reasons {
        lappend lines "- $reason."
    }
    lappend lines {} "## Rows of the chosen point" {} "| row | worst | corner | met |" "|---|---|---|---|"
    dict for {name verdict} [dict get $winner rows] {
        lassign $verdict met worst at
        lappend lines "| $name | [format_value $worst] | $at | [expr {$met ? "met" : "missed"}] |"
    }
    foreach {name reason} $skipped {
        lappend lines "| $name | | | not judged by the pick |"
    }

    # sizes, then the record
    set header [list "[string toupper $cell] sizes in um, written by $command" \
        "chosen from [file tail $sweepfile] and mc $mcname, record pick-$number.txt"]
    ::habsize::sizes::write $sizefile $cell $wsizes [join $header \n]
    ::habsize::table::publish $record [join $lines \n]\n
    puts "habsize pick: point $winnerpoint of [file tail $sweepfile], [dict get $goal name] [format_value [dict get $winner score]], area [format_value [dict get $winner area]] um2"
    foreach {name reason} $skipped {
        puts "habsize pick: $name not judged by the pick, it $reason"
    }
    puts "habsize pick: wrote $sizefile and $record"
}

package provide habsize::pick 0.1
