# node X study: the width grid beside the paper's Table 2, the spread beside its Fig. 5
#
# usage: tclsh runs/node_x_table.tcl GRID_CSV SAMPLES_CSV
# GRID_CSV is the nominal habsize sweep over PU and PX, SAMPLES_CSV the sweep
# with mismatch samples at PU 0.42 and PX 0.84; both print markdown tables.

package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root habsize]
package require habsize::table

set unit 0.42           ;# um, the paper's 120 nm
set pu_times {1 2 3}
set px_times {1 3 5}
set spread_point {wpu 0.42 wpx 0.84}
set figures {node_x.vx node_x.vx_1v0 node_x.vx0 node_x.vx0_1v0}

# Table 2 of the paper, read '1' in mV at 1 V, by PM0 and PM3 in units of 120 nm
set paper_read1 {
    1,1 38.12 1,3 35.23 1,5 34.32
    2,1 36.88 2,3 35.31 2,5 34.48
    3,1 36.88 3,3 35.51 3,5 34.73
}
set paper_read0 1000.0
# Fig. 5 of the paper, ±3σ at 1 V over 1000 samples
set paper_spread {node_x.vx_1v0 "7.628 mV" node_x.vx0_1v0 "45.26 nV"}

proc fail {message} {
    puts stderr "node_x_table.tcl: $message"
    exit 1
}

proc number {file where value} {
    if {![string is double -strict $value] || $value != $value} {
        fail "$file: $where is not a number: $value"
    }
    return $value
}

# header and rows of a sweep table, with the columns that every use needs
proc sweep_table {file} {
    if {[catch {::habsize::table::read $file} result]} {
        fail $result
    }
    lassign $result header rows
    foreach name [concat point wpu wpx corner $::figures ppn10t.area_um2] {
        if {$name ni $header} {
            fail "$file: no column $name"
        }
    }

    # sizes not varied are the same on every row
    set last [lsearch -exact $header corner]
    foreach index [lsearch -all -not -regexp [lrange $header 0 $last] {^(point|wpu|wpx|corner)$}] {
        set values [lsort -unique [lmap row $rows {lindex $row $index}]]
        if {[llength $values] > 1} {
            fail "$file: [lindex $header $index] is not the same on every row: [join $values {, }]"
        }
    }

    set records {}
    foreach row $rows {
        set record [dict create]
        foreach name $header value $row {
            dict set record $name $value
        }
        if {[dict get $record corner] ne "tt"} {
            fail "$file: point [dict get $record point] is at [dict get $record corner], not at tt"
        }
        lappend records $record
    }
    return [list $header $records]
}

# a width as a whole multiple of the unit from the allowed list
proc times {file name width allowed} {
    set ratio [expr {[number $file $name $width] / $::unit}]
    foreach multiple $allowed {
        if {abs($ratio - $multiple) < 1e-6} {
            return $multiple
        }
    }
    fail "$file: $name $width um is not [join $allowed {, }] times $::unit um"
}

proc grid_table {file} {
    lassign [sweep_table $file] header records
    if {"sample" in $header} {
        fail "$file: a sweep with mismatch samples, not the nominal grid"
    }
    set points [dict create]
    foreach record $records {
        set pu [times $file wpu [dict get $record wpu] $::pu_times]
        set px [times $file wpx [dict get $record wpx] $::px_times]
        if {[dict exists $points $pu,$px]} {
            fail "$file: PU [dict get $record wpu] um and PX [dict get $record wpx] um twice"
        }
        dict set points $pu,$px $record
    }

    set lines {}
    lappend lines "| PU (um) | PX (um) | Paper's PM0 / PM3 (nm) | vx 1.2 V | vx 1.0 V | Paper's read '1', 1 V | vx0 1.2 V | vx0 1.0 V | Paper's read '0', 1 V | Area (um²) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach pu $::pu_times {
        foreach px $::px_times {
            set widths [format "PU %.2f um and PX %.2f um" [expr {$pu * $::unit}] [expr {$px * $::unit}]]
            if {![dict exists $points $pu,$px]} {
                fail "$file: no point at $widths"
            }
            set record [dict get $points $pu,$px]
            set row [list [format %.2f [dict get $record wpu]] [format %.2f [dict get $record wpx]] \
                "[expr {120 * $pu}] / [expr {120 * $px}]"]
            foreach name {node_x.vx node_x.vx_1v0} {
                lappend row [format %.1f [number $file "$name at $widths" [dict get $record $name]]]
            }
            lappend row [format %.2f [dict get $::paper_read1 $pu,$px]]
            foreach name {node_x.vx0 node_x.vx0_1v0} {
                lappend row [format %.1f [number $file "$name at $widths" [dict get $record $name]]]
            }
            lappend row [format %.1f $::paper_read0]
            set area [dict get $record ppn10t.area_um2]
            if {$area ne "not drawn"} {
                set area [format %.2f [number $file "the area at $widths" $area]]
            }
            lappend row $area
            lappend lines "| [join $row { | }] |"
        }
    }
    return $lines
}

proc spread_table {file} {
    lassign [sweep_table $file] header records
    if {"sample" ni $header} {
        fail "$file: no mismatch samples"
    }
    set samples {}
    foreach record $records {
        foreach {name width} $::spread_point {
            if {abs([number $file $name [dict get $record $name]] - $width) > 1e-9} {
                fail "$file: $name [dict get $record $name] um, not $width um"
            }
        }
        set sample [dict get $record sample]
        if {$sample eq "nominal"} {
            continue
        }
        if {![regexp {^[0-9]+$} $sample] || [dict exists $samples $sample]} {
            fail "$file: sample $sample is garbled or given twice"
        }
        dict set samples $sample $record
    }
    set count [dict size $samples]
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $samples $k]} {
            fail "$file: samples run to [lindex [lsort -integer [dict keys $samples]] end] with sample $k missing"
        }
    }

    set lines {}
    lappend lines "| Figure | Supply | Samples | Mean (mV) | σ | ±3σ | Lowest to highest (mV) | Paper's ±3σ, 1 V |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach name $::figures {
        set values {}
        dict for {k record} $samples {
            lappend values [number $file "$name of sample $k" [dict get $record $name]]
        }
        if {[catch {::habsize::table::stats $values} stats]} {
            fail "$file: $name: $stats"
        }
        set sorted [lsort -real $values]

        # read '0' spreads by nanovolts
        if {[string match *vx0* $name]} {
            set mean [format %.6f [dict get $stats mean]]
            set sigma [format "%.1f nV" [expr {1e6 * [dict get $stats sigma]}]]
            set three [format "%.1f nV" [expr {3e6 * [dict get $stats sigma]}]]
            set range [format "%.6f to %.6f" [lindex $sorted 0] [lindex $sorted end]]
        } else {
            set mean [format %.2f [dict get $stats mean]]
            set sigma [format "%.2f mV" [dict get $stats sigma]]
            set three [format "%.2f mV" [expr {3 * [dict get $stats sigma]}]]
            set range [format "%.2f to %.2f" [lindex $sorted 0] [lindex $sorted end]]
        }
        set supply [expr {[string match *_1v0 $name] ? "1.0 V" : "1.2 V"}]
        set paper [expr {[dict exists $::paper_spread $name] ? [dict get $::paper_spread $name] : "not given"}]
        set short [string range $name [string length node_x.] end]
        lappend lines "| $short | $supply | $count | $mean | $sigma | $three | $range | $paper |"
    }
    return $lines
}

if {$argc != 2} {
    fail "usage: tclsh runs/node_x_table.tcl GRID_CSV SAMPLES_CSV"
}
lassign $argv grid spread
puts [join [concat [grid_table $grid] {{}} [spread_table $spread]] \n]
