# sign-off configuration reader

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root habsize]
package require habsize::config
set cases [file join $root tests cases config]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return accepted
    }
    return [list [dict get $options -errorcode] [string map [list $::cases/ {}] $message]]
}

proc case {name} {
    failure [list ::habsize::config::read $::cases $name]
}

# committed configuration
set committed [::habsize::config::read $root signoff/ppn10t.toml]

test config-committed-corners {five corners from the include, at 1.2 V and 27 C} -body {
    list [dict keys [dict get $committed corners]] [dict get $committed corners sf]
} -result {{tt ss ff sf fs} {name sf process sf vdd 1.2 temp 27}}

test config-committed-specs {rows of the include ahead of the file's own} -body {
    set names [lmap row [dict get $committed specs] {dict get $row name}]
    list [llength $names] [lindex $names 0] [lrange $names end-1 end]
} -result {30 hsnm {wsnm_0v9_at_rail node_x_read1}}

test config-committed-values {arrays, inline tables, booleans and numbers} -body {
    set rows {}
    foreach row [dict get $committed specs] {
        dict set rows [dict get $row name] $row
    }
    list [dict get $rows rbl_droop at] [dict get $rows hold_leakage at] [dict get $rows hsnm_0v9 stretch] \
        [dict get $rows read_delay max] [dict get $rows hsnm corners]
} -result {{temp 85} {temp {25 50 75 100 125}} 1 1.0 {tt ss ff sf fs}}

test config-committed-benches {bench entries, deck and post} -body {
    list [dict keys [dict get $committed benches]] [dict get $committed benches snm] \
        [dict exists $committed benches hand deck]
} -result {{snm snm_check snm_open write_trip hand node_x write_read levels read_cell read droop stack pattern leak} {name snm deck build/benches/snm.spice post {tclsh habsize/snm.tcl bench}} 0}

test config-committed-cell-benches {benches of the bitcell's rows, in the order of first use} -body {
    list [::habsize::config::cell_benches $committed ppn10t] [::habsize::config::cell_benches $committed ppn10t_col16]
} -result {{snm leak write_trip node_x} {read droop}}

test config-committed-sampled-benches {benches of the rows judged over samples} -body {
    list [::habsize::config::cell_benches $committed ppn10t 1] [::habsize::config::cell_benches $committed ppn10t_col16 1]
} -result {snm {read droop}}

test config-committed-sense {lower bound, upper bound, none, two rows alike, no row} -body {
    lmap figure {snm.hsnm read.tread write_trip.vtrip snm.wsnm snm.nosuch} {
        ::habsize::config::sense $committed $figure
    }
} -result {min max {} min {}}

# case configuration with its include
test config-good {values of each kind, include read first} -body {
    set config [::habsize::config::read $cases good.toml]
    list [dict keys [dict get $config corners]] [dict get $config corners ss temp] \
        [dict get $config benches snm post] [lindex [dict get $config specs] 0] \
        [dict get [lindex [dict get $config specs] 4] stretch] [dict keys [dict get $config cells]]
} -result {{tt ss} -40 {tclsh habsize/snm.tcl "bench"} {name hsnm figure snm.hsnm cell cellx min 150 corners {tt ss} at {temp {25 50} vdd 0.9}} 0 cellx}

test config-good-cell-benches {a row of another cell, a figure of no bench, a command bench} -body {
    set config [::habsize::config::read $cases good.toml]
    list [::habsize::config::cell_benches $config cellx] [::habsize::config::cell_benches $config celly]
} -result {{snm trip hand} {}}

test config-good-sampled-benches {a sampled row of the cell, of another cell, and none} -body {
    set config [::habsize::config::read $cases good.toml]
    set before [list [::habsize::config::cell_benches $config cellx 1] [::habsize::config::cell_benches $config celly 1]]
    set specs {}
    foreach row [dict get $config specs] {
        if {[dict get $row name] in {trip read_delay}} {
            dict set row samples 40
        }
        lappend specs $row
    }
    dict set config specs $specs
    list {*}$before [::habsize::config::cell_benches $config cellx 1]
} -result {snm {} {snm trip}}

test config-sense-both {a figure bounded from below and from above} -body {
    set config [::habsize::config::read $cases both.toml]
    failure {::habsize::config::sense $config snm.hsnm}
} -result {{HABSIZE CONFIG} {snm.hsnm is bounded from below and from above}}

test config-sense-both-order {the same with the rows swapped} -body {
    set config [::habsize::config::read $cases both.toml]
    dict set config specs [lreverse [dict get $config specs]]
    failure {::habsize::config::sense $config snm.hsnm}
} -result {{HABSIZE CONFIG} {snm.hsnm is bounded from below and from above}}

# lines the reader cannot read, each named with its file and line
test config-missing {a file that does not exist} -body {
    case nosuch.toml
} -result {{HABSIZE CONFIG} {nosuch.toml: cannot read}}

test config-single-bracket {a [table] header} -body {
    case bad_single_bracket.toml
} -result {{HABSIZE CONFIG} {bad_single_bracket.toml:4: unreadable line}}

test config-no-value {a key without a value} -body {
    case bad_no_value.toml
} -result {{HABSIZE CONFIG} {bad_no_value.toml:2: unreadable value}}

test config-literal-string {a single-quoted string} -body {
    case bad_literal_string.toml
} -result {{HABSIZE CONFIG} {bad_literal_string.toml:2: unreadable value}}

test config-unterminated-string {a string without its closing quote} -body {
    case bad_unterminated_string.toml
} -result {{HABSIZE CONFIG} {bad_unterminated_string.toml:2: unterminated string}}

test config-multiline-array {an array over several lines} -body {
    case bad_multiline_array.toml
} -result {{HABSIZE CONFIG} {bad_multiline_array.toml:4: unterminated array}}

test config-array-comma {array items without a comma} -body {
    case bad_array.toml
} -result {{HABSIZE CONFIG} {bad_array.toml:3: garbled array}}

test config-inline-table {an inline table without =} -body {
    case bad_inline_table.toml
} -result {{HABSIZE CONFIG} {bad_inline_table.toml:3: garbled inline table}}

test config-after-value {a unit after a number} -body {
    case bad_after_value.toml
} -result {{HABSIZE CONFIG} {bad_after_value.toml:3: text after the value}}

test config-date {a date} -body {
    case bad_date.toml
} -result {{HABSIZE CONFIG} {bad_date.toml:2: text after the value}}

test config-underscore {a number with an underscore} -body {
    case bad_underscore.toml
} -result {{HABSIZE CONFIG} {bad_underscore.toml:3: text after the value}}

test config-key-twice {a key given twice in one table} -body {
    case bad_key_twice.toml
} -result {{HABSIZE CONFIG} {bad_key_twice.toml:4: vdd given twice}}

test config-bare-word {a word without = and a value} -body {
    case bad_bare_word.toml
} -result {{HABSIZE CONFIG} {bad_bare_word.toml:3: unreadable line}}

test config-quoted-key {a quoted key} -body {
    case bad_quoted_key.toml
} -result {{HABSIZE CONFIG} {bad_quoted_key.toml:2: unreadable line}}

test config-header-comment {a comment after a table header} -body {
    case bad_header_comment.toml
} -result {{HABSIZE CONFIG} {bad_header_comment.toml:1: unreadable line}}

test config-unknown-table {a table the configuration does not have} -body {
    case bad_unknown_table.toml
} -match glob -result {{HABSIZE CONFIG} {bad_unknown_table.toml*: unknown table \[\[table\]\]}}

test config-include-garbled {a bad line in an include names the include} -body {
    case bad_include_garbled.toml
} -result {{HABSIZE CONFIG} {bad_array.toml:3: garbled array}}

# entries the reader reads but cannot use
test config-nameless {a corner without a name} -body {
    case bad_nameless.toml
} -match glob -result {{HABSIZE CONFIG} {bad_nameless.toml*: a \[\[corner\]\] without a name}}

test config-corner-twice {a corner of the include given again} -body {
    case bad_corner_twice.toml
} -match glob -result {{HABSIZE CONFIG} {bad_corner_twice.toml*: corner tt given twice}}

test config-spec-no-figure {a row without a figure} -body {
    case bad_spec_no_figure.toml
} -match glob -result {{HABSIZE CONFIG} {bad_spec_no_figure.toml*: a \[\[spec\]\] without a name or figure}}

test config-entry-lines {those four name the line of their table header} -body {
    lmap name {bad_unknown_table bad_nameless bad_corner_twice bad_spec_no_figure} {
        lindex [case $name.toml] 1
    }
} -result {{bad_unknown_table.toml:4: unknown table [[table]]} {bad_nameless.toml:1: a [[corner]] without a name} {bad_corner_twice.toml:3: corner tt given twice} {bad_spec_no_figure.toml:1: a [[spec]] without a name or figure}}

test config-include-missing {an include that does not exist} -body {
    case bad_include_missing.toml
} -result {{HABSIZE CONFIG} {nosuch.toml: cannot read}}

test config-include-self {a file that includes itself} -body {
    case bad_include_self.toml
} -result {{HABSIZE CONFIG} {bad_include_self.toml: included twice}}

test config-inline-key-twice {a key given twice in an inline table} -body {
    case bad_inline_twice.toml
} -result {{HABSIZE CONFIG} {bad_inline_twice.toml:3: temp given twice in an inline table}}

cleanupTests
