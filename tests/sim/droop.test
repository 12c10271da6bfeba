# RBL droop of a read of '1' against two hand figures from the stack bench,
# extracted cells at ff and 85 C; runs signoff sim. The droop is mostly the
# charge that RBL shares with the accessed stack's node RM as RA turns on;
# the leakage of the other 15 stacks is a small part of it.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root habsize compare.tcl]
cd $root
set out [file join $root build droop_check]
file delete -force $out
file mkdir $out

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return [list accepted $message]
    }
    return [list refused $message]
}

proc write_log {name text} {
    set file [file join $::out cases $name.log]
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# named figures of one run log, each printed once as a finite number
proc logged_figures {file names} {
    set figures [dict create]
    foreach name $names {
        set value [::habsize::compare::logged $file $name]
        if {[regexp -nocase {nan|inf} $value]} {
            error "$file: $name = $value is not a finite number"
        }
        dict set figures $name $value
    }
    return $figures
}

# Hand droops in mV over the bench's 10 ns, from the stack figures and the
# column's crbl: the 15 unaccessed stacks' leakage, and with it the charge
# that the accessed stack draws from RBL. nA times ns and the charge in aC
# over fF give mV, so no unit factors appear.
proc hand_droops {stack crbl} {
    foreach name {istack_off qacc} {
        if {![dict exists $stack $name]} {
            error "no $name among the stack figures"
        }
        set value [dict get $stack $name]
        if {![string is double -strict $value]} {
            error "$name = $value is not a number"
        }
        set $name $value
    }
    if {![string is double -strict $crbl] || $crbl <= 0} {
        error "crbl = $crbl fF is not a positive capacitance"
    }

    set window 10.0
    set leak [expr {15 * $istack_off * $window / $crbl}]
    set hand [expr {$leak + $qacc / $crbl}]
    return [dict create leak $leak hand $hand]
}

# a figure within a fraction of a positive reference
proc within {hand bench fraction} {
    if {![string is double -strict $bench] || $bench <= 0} {
        error "reference $bench is not positive"
    }
    expr {abs($hand - $bench) <= $fraction * $bench}
}

proc signoff_sim {folder bench} {
    if {[auto_execok signoff] eq {}} {
        error "signoff is not on PATH"
    }
    if {[catch {exec signoff sim signoff/ppn10t.toml $bench --corner ff --at temp=85 \
            --samples 0 --out $folder > $folder.out 2>@1}]} {
        error "signoff sim $bench: [string range [::habsize::compare::slurp $folder.out] end-400 end]"
    }
    set logs [glob -nocomplain [file join $folder spec $bench * run.log]]
    if {[llength $logs] != 1} {
        error "signoff sim $bench: [llength $logs] run logs"
    }
    return [lindex $logs 0]
}

set made_up {istack_off 0.01 qacc 400}

# arithmetic
test droop-hand-arithmetic {leakage and charge over the 10 ns window} -body {
    set both [hand_droops $made_up 16]
    set none [hand_droops [dict replace $made_up qacc 0] 16]
    lmap value [list [dict get $both leak] [dict get $both hand] [dict get $none hand]] {
        format %.6g $value
    }
} -result {0.09375 25.0938 0.09375}

test droop-hand-missing {a stack figure missing} -body {
    failure {hand_droops [dict remove $made_up qacc] 16}
} -result {refused {no qacc among the stack figures}}

test droop-hand-garbled {a stack figure that is not a number} -body {
    failure {hand_droops [dict replace $made_up qacc 351x] 16}
} -result {refused {qacc = 351x is not a number}}

test droop-hand-no-crbl {no column capacitance} -body {
    failure {hand_droops $made_up 0}
} -result {refused {crbl = 0 fF is not a positive capacitance}}

# bench 20 mV, so the bound is 13 to 27 mV
test droop-within-inside {just inside 35% on both sides} -body {
    list [within 26.99 20 0.35] [within 13.01 20 0.35]
} -result {1 1}

test droop-within-high {just past 35% above} -body {
    within 27.01 20 0.35
} -result 0

test droop-within-low {just past 35% below} -body {
    within 12.99 20 0.35
} -result 0

test droop-within-no-droop {a bench droop that is not positive} -body {
    failure {within 1.0 0 0.35}
} -result {refused {reference 0 is not positive}}

# parsing
test droop-log-figures {each figure read once from a run log} -body {
    set file [write_log good "istack_off = 8.07e-03\niacc = 6.63e-01\nqacc = 351.3\n"]
    logged_figures $file {istack_off iacc qacc}
} -result {istack_off 8.07e-03 iacc 6.63e-01 qacc 351.3}

test droop-log-missing {a figure that the log does not print} -body {
    set file [write_log missing "istack_off = 8.07e-03\niacc = 6.63e-01\n"]
    string map [list $file LOG] [failure {logged_figures $file {istack_off qacc}}]
} -result {refused {LOG: qacc printed 0 times}}

test droop-log-garbled {a figure with trailing text} -body {
    set file [write_log garbled "iacc = 6.63e-01x\n"]
    string map [list $file LOG] [failure {logged_figures $file iacc}]
} -result {refused {LOG: iacc = 6.63e-01x is not a number}}

test droop-log-nan {a figure that is not finite} -body {
    set file [write_log nan "qacc = nan\n"]
    string map [list $file LOG] [failure {logged_figures $file qacc}]
} -result {refused {LOG: qacc = nan is not a finite number}}

test droop-log-twice {a figure printed twice} -body {
    set file [write_log twice "qacc = 351.3\nqacc = 351.3\n"]
    string map [list $file LOG] [failure {logged_figures $file qacc}]
} -result {refused {LOG: qacc printed 2 times}}

# benches on the extracted cells
set stack [logged_figures [signoff_sim [file join $out stack] stack] \
    {istack_off iacc vrm_lo vrm_hi qacc}]
set column [logged_figures [signoff_sim [file join $out droop] droop] {crbl droop}]
set cell [logged_figures [signoff_sim [file join $out levels] levels] crbl]
set bench [dict get $column droop]
set hand [hand_droops $stack [dict get $column crbl]]

puts [format "stack at ff, 85 C: istack_off %.4g nA, iacc %.4g nA, vrm_lo %.4g mV, vrm_hi %.4g mV, qacc %.4g aC" \
    {*}[lmap name {istack_off iacc vrm_lo vrm_hi qacc} {dict get $stack $name}]]
puts [format "droop at ff, 85 C: bench %.2f mV on crbl %.3f fF" $bench [dict get $column crbl]]
foreach {label name} {{charge and leakage} hand {leakage only} leak} {
    set value [dict get $hand $name]
    puts [format "  %-18s %8.4f mV, %.3f of the bench" $label $value [expr {$value / $bench}]]
}

# 16 rows and 2 dummies on one RBL
test droop-crbl-cells {the column's RBL capacitance within 10% of 18 cells' from the levels bench} -body {
    set each [dict get $cell crbl]
    puts [format "crbl: column %.3f fF, 18 cells of %.4f fF %.3f fF" [dict get $column crbl] $each [expr {18 * $each}]]
    within [dict get $column crbl] [expr {18 * $each}] 0.10
} -result 1

test droop-hand-charge {charge and leakage within 35% of the droop bench} -body {
    within [dict get $hand hand] $bench 0.35
} -result 1

test droop-hand-leakage {leakage alone is positive and under a tenth of the droop bench} -body {
    set leak [dict get $hand leak]
    expr {$leak > 0 && $leak < 0.1 * $bench}
} -result 1

cleanupTests
