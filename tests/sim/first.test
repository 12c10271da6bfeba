# hand figures of habsize first against the levels and read_cell benches on
# the extracted cell at tt; runs ngspice and signoff sim

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root habsize]
package require habsize::first
source [file join $root habsize snm.tcl]
source [file join $root habsize compare.tcl]
cd $root
set out [file join $root build first_check]

# hand and bench within a stated fraction of the bench
proc within {name hand bench fraction} {
    set error [expr {($hand - $bench) / $bench}]
    puts [format "%-6s hand %10.4g  bench %10.4g  %+6.1f%% (limit %.0f%%)" $name $hand $bench \
        [expr {100 * $error}] [expr {100 * $fraction}]]
    expr {abs($error) <= $fraction}
}

proc signoff_sim {folder args} {
    if {[auto_execok signoff] eq {}} {
        error "signoff is not on PATH"
    }
    file delete -force $folder
    if {[catch {exec signoff sim signoff/ppn10t.toml {*}$args --corner tt --samples 0 \
            --out $folder > $folder.out 2>@1} message]} {
        error "signoff sim $args: [string range [::habsize::compare::slurp $folder.out] end-400 end]"
    }
}

# hand figures at the committed sizes
file mkdir $out
set sizes [::habsize::sizes::read [file join $root sizes ppn10t.param] ppn10t]
set constants [::habsize::first::constants $root ppn10t $sizes 1.2 [file join $out devices]]
set hand [::habsize::first::figures ppn10t $constants $sizes 1.2]
set design [::habsize::first::cell ppn10t]

# benches on the extracted cell, the read on the hand's own load
signoff_sim [file join $out levels] levels
signoff_sim [file join $out snm] snm
signoff_sim [file join $out read] read_cell --at cload=[format %.4e [dict get $hand cload]]
set levels [file join $out levels spec levels tt run.log]
set logs [glob -nocomplain [file join $out read spec read_cell tt_cload_* run.log]]
if {[llength $logs] != 1} {
    error "read_cell: [llength $logs] run logs for the load"
}
set read [lindex $logs 0]

test first-hand-vm {switching point within 10% of the dc sweep} -body {
    within vm [expr {1e3 * [dict get $hand vm]}] [::habsize::compare::logged $levels vm] 0.10
} -result 1

test first-hand-v0 {half-select '0' level within 15% of the operating point} -body {
    within v0 [expr {1e3 * [dict get $hand v0]}] [::habsize::compare::logged $levels v0] 0.15
} -result 1

test first-hand-v1 {written '1' level within 25% of the operating point} -body {
    within v1 [expr {1e3 * [dict get $hand v1]}] [::habsize::compare::logged $levels v1] 0.25
} -result 1

# the snm bench forces QB and reads Q; its first write point is the same cell state
test first-hand-v1-snm {written '1' level within 25% of the snm bench's write curve at QB = 0} -body {
    set curve [::habsize::snm::read_curve [file join $out snm spec snm tt snm_write_1v2_qb.txt] 1.2]
    lassign [lindex $curve 0] qb q
    if {$qb != 0} {
        error "write curve starts at QB = $qb V"
    }
    within v1_snm [expr {1e3 * [dict get $hand v1]}] [expr {1e3 * $q}] 0.25
} -result 1

test first-hand-iread {read current within 15% of the extracted stack} -body {
    within iread [expr {1e6 * [dict get $hand iread]}] [::habsize::compare::logged $levels iread] 0.15
} -result 1

test first-hand-c-cell {the stated cell RBL capacitance within 10% of the extracted cell's} -body {
    within crbl [expr {1e15 * [dict get $design c_cell]}] [::habsize::compare::logged $levels crbl] 0.10
} -result 1

test first-hand-tread {read delay within 35% of the transient on the stated load} -body {
    within tread [expr {1e9 * [dict get $hand tread]}] [::habsize::compare::logged $read tread] 0.35
} -result 1

# the command as the README gives it, on a copy of the project
proc from_sizes {text} {
    set part [string range $text [string first "## sizes written" $text] end]
    return $part
}

test first-command-record {habsize first repeats the committed record from its sizes on} -body {
    set copy [file join $out project]
    file delete -force $copy
    file mkdir $copy
    foreach part {bin habsize benches sizes} {
        file copy [file join $root $part] [file join $copy $part]
    }
    set path $::env(PATH)
    set ::env(PATH) [file join $copy bin]:$path
    try {
        exec habsize first ppn10t -vdd 1.2
    } finally {
        set ::env(PATH) $path
    }
    set fresh [from_sizes [::habsize::compare::slurp [file join $copy runs ppn10t first.txt]]]
    set committed [from_sizes [::habsize::compare::slurp [file join $root runs ppn10t first.txt]]]
    set recorded [dict create]
    foreach {line name value} [regexp -all -inline -line {^([wl][a-z]+) = (\S+) um} $fresh] {
        dict set recorded $name $value
    }
    list [expr {$fresh eq $committed}] \
        [expr {[::habsize::sizes::read [file join $copy sizes ppn10t.param]] eq $recorded}]
} -result {1 1}

cleanupTests
