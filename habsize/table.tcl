# result tables: CSV files of runs, their statistics and worst corners
#
# A table's last row is "#end" and its count of data rows, so a file cut
# short anywhere is refused when it is read back.

package require Tcl 8.6
package require csv

namespace eval ::habsize::table {}

proc ::habsize::table::fail {message} {
    return -code error -level 1 -errorcode {HABSIZE TABLE} $message
}

# next free N of FOLDER/PREFIX-N.EXT
proc ::habsize::table::next_number {folder prefix extension} {
    set highest 0
    foreach file [glob -nocomplain -directory $folder -tails $prefix-*.$extension] {
        if {[regexp "^[string map {. \\.} $prefix]-(\[0-9\]+)\\.$extension\$" $file -> number]} {
            set highest [expr {max($highest, [scan $number %d])}]
        }
    }
    return [expr {$highest + 1}]
}

# whole file through a temporary one, renamed into place
proc ::habsize::table::publish {file text} {
    file mkdir [file dirname $file]
    set temporary [file join [file dirname $file] .[file tail $file].[pid]]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $file
}

proc ::habsize::table::write {file header rows} {
    set width [llength $header]
    set lines [list [::csv::join $header]]
    foreach row $rows {
        if {[llength $row] != $width} {
            fail "$file: a row of [llength $row] fields under $width columns"
        }
        if {[string match "*\n*" $row]} {
            fail "$file: a field with a line break"
        }
        lappend lines [::csv::join $row]
    }
    lappend lines [::csv::join [list #end [llength $rows]]]
    publish $file [join $lines \n]\n
}

# {header rows}; a missing, empty, ragged or cut-short file fails
proc ::habsize::table::read {file} {
    if {[catch {open $file r} channel]} {
        fail "$file: cannot read"
    }
    set text [::read $channel]
    close $channel
    if {[string trim $text] eq {}} {
        fail "$file: empty"
    }
    if {[string index $text end] ne "\n"} {
        fail "$file: cut short, the last line is not ended"
    }
    set lines [split [string range $text 0 end-1] \n]
    set header [::csv::split [lindex $lines 0]]
    set width [llength $header]
    if {$width < 2 || [llength [lsort -unique $header]] != $width
            || [::csv::join $header] ne [lindex $lines 0]} {
        fail "$file: garbled header"
    }
    foreach name $header {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
            fail "$file: garbled header"
        }
    }
    set last [::csv::split [lindex $lines end]]
    if {[llength $lines] < 2 || [lindex $last 0] ne "#end"} {
        fail "$file: cut short, no #end row"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end-1] {
        incr number
        set row [::csv::split $line]
        if {[llength $row] != $width} {
            fail "$file:$number: [llength $row] fields under $width columns"
        }
        # csv drops a stray quote, so a line must be what join writes
        if {[::csv::join $row] ne $line} {
            fail "$file:$number: garbled line"
        }
        lappend rows $row
    }
    if {[lindex $last 1] ne [llength $rows]} {
        fail "$file: #end counts [lindex $last 1] rows, the file holds [llength $rows]"
    }
    return [list $header $rows]
}

# mean, sample sigma and mean -/+ 3 sigma of a list
proc ::habsize::table::stats {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "$count values, a sigma needs at least 2"
    }
    set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set read {}
    foreach value $values {
        if {![regexp $number $value] || [scan $value %g parsed] != 1 || $parsed != $parsed
                || abs($parsed) > 1e300} {
            fail "$value is not a number"
        }
        lappend read $parsed
    }
    set values $read
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma \
        low [expr {$mean - 3 * $sigma}] high [expr {$mean + 3 * $sigma}]]
}

# worst of corner -> stats by sense: the lowest mean-3 sigma under a
# lower bound, the highest mean+3 sigma under an upper one, "" unbounded
proc ::habsize::table::worst {byCorner sense} {
    switch -- $sense {
        min {set key low; set better <}
        max {set key high; set better >}
        {} {return {}}
        default {fail "unknown sense $sense"}
    }
    set found {}
    dict for {corner stats} $byCorner {
        set value [dict get $stats $key]
        if {$found eq {} || [expr "\$value $better \$best"]} {
            set found $corner
            set best $value
        }
    }
    return $found
}

package provide habsize::table 0.1
