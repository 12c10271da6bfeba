# writes the pick cases: tclsh tests/cases/pick/make_cases.tcl
#
# Every sweep holds hsnm, rsnm and wsnm at the five corners, with hsnm equal
# to rsnm. The mc holds three samples a corner at c-10, c and c+10, so each
# sigma is exactly 10 mV and mean-3σ is 30 mV under the nominal figure at
# the same device areas.

package require Tcl 8.6
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root habsize]
package require habsize::table
package require habsize::sizes

set here [file dirname [file normalize [info script]]]
set corners {tt ss ff sf fs}
set names [::habsize::sizes::params ppn10t]
set base {wpd 0.42 lpd 0.35 wpu 0.42 lpu 0.35 wpx 0.84 lpx 0.35 wpg 0.42 lpg 0.35 wra 0.42 lra 0.15 wrd 0.42 lrd 0.15}
set figures {snm.hsnm snm.rsnm snm.wsnm}

proc sizes {changes} {
    set sizes [dict merge $::base $changes]
    lmap name $::names {dict get $sizes $name}
}

# one figure at each corner: a number, or a dict corner -> number over a default
proc spread {value} {
    if {[llength $value] == 1} {
        return [lmap corner $::corners {set value}]
    }
    set default [dict get $value default]
    lmap corner $::corners {expr {[dict exists $value $corner] ? [dict get $value $corner] : $default}}
}

# a written file with the first match of a pattern replaced
proc spoil {file pattern replacement} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set channel [open $file w]
    puts -nonewline $channel [regsub $pattern $text $replacement]
    close $channel
}

# point: {changes area rsnm ?wsnm? ?drc?}, drc clean unless given or not drawn
proc sweep {folder points {sampled {}}} {
    file mkdir [file join $::here $folder]
    set rows {}
    set number 0
    foreach point $points {
        incr number
        lassign $point changes area rsnm wsnm drc
        if {$wsnm eq {}} {
            set wsnm 500
        }
        if {$drc eq {}} {
            set drc [expr {$area eq "not drawn" ? "not drawn" : "clean"}]
        }
        foreach corner $::corners r [spread $rsnm] w [spread $wsnm] {
            set row [concat $number [sizes $changes] $corner]
            if {$sampled ne {}} {
                lappend row nominal nominal
            }
            set row [concat $row $r $r $w]
            lappend row $area $drc
            lappend rows $row
            if {$sampled ne {}} {
                set sigma [dict get $sampled $number]
                foreach k {0 1 2} d {-1 0 1} {
                    set value [expr {$r + $d * $sigma}]
                    set row [concat $number [sizes $changes] $corner $k [expr {$k + 1}] $value $value $w]
                    lappend row $area $drc
                    lappend rows $row
                }
            }
        }
    }
    set header [concat point $::names corner]
    if {$sampled ne {}} {
        lappend header sample seed
    }
    ::habsize::table::write [file join $::here $folder sweep-1.csv] [concat $header $::figures ppn10t.area_um2 ppn10t.drc] $rows
}

proc mc {folder {changes {}} {corners {}} {sigma 10} {name mc-1.csv}} {
    if {$corners eq {}} {
        set corners $::corners
    }
    file mkdir [file join $::here $folder]
    set rows {}
    foreach corner $corners {
        foreach k {0 1 2} d [list -$sigma 0 $sigma] {
            lappend rows [concat $k [expr {$k + 1}] $corner [sizes $changes] [expr {300 + $d}] [expr {300 + $d}] [expr {500 + $d}]]
        }
    }
    ::habsize::table::write [file join $::here $folder $name] [concat sample seed corner $::names $::figures] $rows
}

# area bound, and the area row just past 25 um2
sweep area {
    {{wra 0.84} 25.01 430}
    {{wra 0.63} 22.01 420}
    {{wra 0.525} 22.00 410}
    {{wra 0.42} 18.9 400}
}
mc area

# one binding row missed at one corner, and met at its limit
sweep one_corner {
    {{wra 0.84} 20 430 {default 500 sf 179.9}}
    {{wra 0.42} 20 420}
}
mc one_corner
sweep at_limit {
    {{wra 0.84} 20 430 {default 500 sf 180.0}}
    {{wra 0.42} 20 420}
}
mc at_limit

# goals 0.1 mV apart, worst at the last corner against the first
sweep order_a {
    {{wra 0.84} 20 {default 450 fs 400.0}}
    {{wra 0.42} 20 {default 450 tt 400.1}}
}
mc order_a
sweep order_b {
    {{wra 0.84} 20 {default 450 tt 400.1}}
    {{wra 0.42} 20 {default 450 fs 400.0}}
}
mc order_b

# equal goals: the smaller area, then the lower point
sweep tie {
    {{wra 0.84} 21 400}
    {{wra 0.63} 20 400}
    {{wra 0.42} 20 400}
}
mc tie

# equal worst figures at ss and sf, the sweep's rows in corner order and
# reversed; point 1 misses wsnm at both
proc reverse_corners {folder} {
    set file [file join $::here $folder sweep-1.csv]
    lassign [::habsize::table::read $file] header rows
    set at [lsearch -exact $header corner]
    set reversed {}
    foreach point [lsort -unique -integer [lmap row $rows {lindex $row 0}]] {
        foreach corner [lreverse $::corners] {
            foreach row $rows {
                if {[lindex $row 0] == $point && [lindex $row $at] eq $corner} {
                    lappend reversed $row
                }
            }
        }
    }
    ::habsize::table::write $file $header $reversed
}
foreach folder {corner_tie corner_tie_reversed} {
    sweep $folder {
        {{wra 0.84} 20 {default 450 ss 400 sf 400} {default 500 ss 179.9 sf 179.9}}
        {{wra 0.42} 20 {default 450 ss 390 sf 390} {default 500 ss 200 sf 200}}
    }
    mc $folder
}
reverse_corners corner_tie_reversed

# Pelgrom: PD twice as wide, sigma 10 sqrt((1/2 + 1 + 1) / 3) = 9.1287093
sweep pelgrom {
    {{wpd 0.84} 20 400}
    {{wra 0.84} 20 402.6}
}
mc pelgrom

# own samples: sigma 20 at point 1 and 5 at point 2; the mc's 10 would pick point 1
sweep samples {
    {{wra 0.84} 20 430}
    {{wra 0.42} 20 400}
} {1 20 2 5}

# a point not drawn
sweep not_drawn {
    {{wra 0.84} {not drawn} 500}
    {{wra 0.42} 20 400}
}
mc not_drawn

# the mc: none, without sizes, with two sizes, short of a corner
sweep no_mc {
    {{wra 0.42} 20 400}
}
sweep mc_old {
    {{wra 0.42} 20 400}
}
::habsize::table::write [file join $here mc_old mc-1.csv] [concat sample seed corner $figures] \
    [lmap corner $corners {list 0 1 $corner 300 300 500}]
sweep mc_two_sizes {
    {{wra 0.42} 20 400}
}
mc mc_two_sizes
spoil [file join $here mc_two_sizes mc-1.csv] {\n2,3,fs,0.42,} "\n2,3,fs,0.84,"
sweep mc_short {
    {{wra 0.42} 20 400}
}
mc mc_short {} {tt ss ff sf}

# the sweep: short of wsnm, short of a corner, without drc verdicts, cut
# short, empty, garbled, none; a drc verdict garbled, two verdicts of one
# point, clean and not drawn at once
file mkdir [file join $here no_wsnm]
::habsize::table::write [file join $here no_wsnm sweep-1.csv] [concat point $names corner snm.hsnm snm.rsnm ppn10t.area_um2 ppn10t.drc] \
    [lmap corner $corners {concat 1 [sizes {}] $corner 400 400 20 clean}]
mc no_wsnm
file mkdir [file join $here no_fs]
::habsize::table::write [file join $here no_fs sweep-1.csv] [concat point $names corner $figures ppn10t.area_um2 ppn10t.drc] \
    [lmap corner {tt ss ff sf} {concat 1 [sizes {}] $corner 400 400 500 20 clean}]
mc no_fs
file mkdir [file join $here no_drc]
::habsize::table::write [file join $here no_drc sweep-1.csv] [concat point $names corner $figures ppn10t.area_um2] \
    [lmap corner $corners {concat 1 [sizes {}] $corner 400 400 500 20}]
mc no_drc
foreach folder {cut_short empty garbled drc_garbled drc_two drc_not_drawn} {
    sweep $folder {
        {{wra 0.84} 20 430}
        {{wra 0.42} 20 400}
    }
    mc $folder
}
spoil [file join $here cut_short sweep-1.csv] {(?:\n[^\n]*){2}\n#end,10\n$} "\n"
close [open [file join $here empty sweep-1.csv] w]
spoil [file join $here garbled sweep-1.csv] {,430,430,} {,43O,430,}
spoil [file join $here drc_garbled sweep-1.csv] {,clean\n} ",dirty\n"
spoil [file join $here drc_two sweep-1.csv] {(,ss,[^\n]*),clean\n} "\\1,not clean: li.5\n"
spoil [file join $here drc_not_drawn sweep-1.csv] {,20,clean\n} ",not drawn,clean\n"
file mkdir [file join $here no_sweep]
mc no_sweep

# runs/pick_table.tcl: Monte Carlo runs at point 1 of the Pelgrom case, whose
# estimated sigma is 9.1287093; ratio limits 1.5 and 1/1.5
foreach sigma {9 6.08 6.09 13.69 13.70 18.3} {
    mc check {wpd 0.84} {} $sigma check-$sigma.csv
}
mc check {wpd 0.63} {} 9 check-other-sizes.csv
mc check {wpd 0.84} {tt ss ff sf} 9 check-no-fs.csv

# a figure that no row bounds from below, as a goal
file mkdir [file join $here unbounded]
::habsize::table::write [file join $here unbounded sweep-1.csv] \
    [concat point $names corner $figures snm.wsnm_at_rail ppn10t.area_um2 ppn10t.drc] \
    [lmap corner $corners {concat 1 [sizes {}] $corner 400 400 500 0 20 clean}]
mc unbounded

# twelve points, of which the record ranks ten
set points {}
for {set k 0} {$k < 12} {incr k} {
    lappend points [list [list wra [format %.3f [expr {0.42 + 0.005 * $k}]]] 20 [expr {400 + $k}]]
}
sweep twelve $points
mc twelve

# drc: the best point not clean, first and second
sweep not_clean_a {
    {{wra 0.84} 20 430 500 {not clean: li.5}}
    {{wra 0.42} 20 420}
}
mc not_clean_a
sweep not_clean_b {
    {{wra 0.84} 20 420}
    {{wra 0.42} 20 430 500 {not clean: li.5 met1.2}}
}
mc not_clean_b

# drc: no point clean
sweep all_dirty {
    {{wra 0.84} 20 430 500 {not clean: li.5}}
    {{wra 0.42} 20 420 500 {not clean: met1.2}}
}
mc all_dirty
