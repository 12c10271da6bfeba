# post script of the leak bench and the hand sum of off currents

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases leak]
source [file join $root habsize leak.tcl]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] $message]
}

# a run folder whose leak.txt is the case's with some values replaced
proc run_folder {changes {drop {}}} {
    global cases
    set folder [file join [temporaryDirectory] leak_run]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $cases leak.txt] r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set kept {}
    foreach line $lines {
        set name [lindex $line 0]
        if {$name in $drop} {
            continue
        }
        if {[dict exists $changes $name]} {
            set line "$name = [dict get $changes $name]"
        }
        lappend kept $line
    }
    set channel [open [file join $folder leak.txt] w]
    puts $channel [join $kept \n]
    close $channel
    return $folder
}

proc bench {changes {drop {}}} {
    ::habsize::leak::bench [run_folder $changes $drop] 1.2
}

# the case: sf, 25 C, extracted cell
test leak-bench {both states and the larger} -body {
    bench {}
} -result {{ileak_0 = 10.5417} {ileak_1 = 10.5377} {ileak = 10.5417}}

test leak-larger-orders {the larger of unequal values, given either way} -body {
    list [::habsize::leak::larger 10.5 11.5] [::habsize::leak::larger 11.5 10.5] [::habsize::leak::larger 7 7]
} -result {11.5 11.5 7}

test leak-bench-one-larger {state '1' leaking more gives its figure} -body {
    lindex [bench {early_1 20.0 ileak_1 20.0}] 2
} -result {ileak = 20}

test leak-bench-zero-larger {state '0' leaking more gives its figure} -body {
    lindex [bench {early_0 20.0 ileak_0 20.0}] 2
} -result {ileak = 20}

# stored states, limits at 10% and 90% of VDD
test leak-state-zero-edge {Q of a '0' just under and just over 10% of VDD} -body {
    list [lindex [bench {q_0 0.1199}] 2] [failure {bench {q_0 0.1201}}]
} -result {{ileak = 10.5417} {{HABSIZE LEAK} {state '0' not held: Q 0.1201 V and QB 1.2 V at VDD 1.2 V}}}

test leak-state-zero-qb-edge {QB of a '0' just over and just under 90% of VDD} -body {
    list [lindex [bench {qb_0 1.0801}] 2] [failure {bench {qb_0 1.0799}}]
} -result {{ileak = 10.5417} {{HABSIZE LEAK} {state '0' not held: Q 1.305e-08 V and QB 1.08 V at VDD 1.2 V}}}

test leak-state-one-edge {Q of a '1' just over and just under 90% of VDD} -body {
    list [lindex [bench {q_1 1.0801}] 2] [failure {bench {q_1 1.0799}}]
} -result {{ileak = 10.5417} {{HABSIZE LEAK} {state '1' not held: Q 1.08 V and QB 1.305e-08 V at VDD 1.2 V}}}

test leak-state-one-qb-edge {QB of a '1' just under and just over 10% of VDD} -body {
    list [lindex [bench {qb_1 0.1199}] 2] [failure {bench {qb_1 0.1201}}]
} -result {{ileak = 10.5417} {{HABSIZE LEAK} {state '1' not held: Q 1.2 V and QB 0.1201 V at VDD 1.2 V}}}

test leak-state-swapped {the two holds with each other's state} -body {
    failure {bench {q_0 1.2 qb_0 0 q_1 0 qb_1 1.2}}
} -result {{HABSIZE LEAK} {state '0' not held: Q 1.2 V and QB 0 V at VDD 1.2 V}}

# settling, at most 1% over the last 10 us
test leak-drift-edge {an earlier current just inside and just past 1% above and below} -body {
    list [lindex [bench {early_0 10.6470}] 0] [failure {bench {early_0 10.6472}}] \
        [lindex [bench {early_0 10.4364}] 0] [failure {bench {early_0 10.4362}}]
} -result {{ileak_0 = 10.5417} {{HABSIZE LEAK} {state '0': current still moving, 10.6472 pA then 10.5417 pA at the end of the hold}} {ileak_0 = 10.5417} {{HABSIZE LEAK} {state '0': current still moving, 10.4362 pA then 10.5417 pA at the end of the hold}}}

test leak-negative {a current flowing back into the sources} -body {
    failure {bench {early_1 -10.5 ileak_1 -10.5}}
} -result {{HABSIZE LEAK} {state '1': -10.5 pA drawn, not a leakage}}

test leak-zero {no current at all} -body {
    failure {bench {early_0 0 ileak_0 0}}
} -result {{HABSIZE LEAK} {state '0': 0 pA drawn, not a leakage}}

# broken inputs
test leak-no-file {no leak.txt} -body {
    set folder [file join [temporaryDirectory] leak_none]
    file delete -force $folder
    file mkdir $folder
    lindex [failure {::habsize::leak::bench $folder 1.2}] 0
} -result {HABSIZE LEAK}

test leak-missing {a measure that wrote nothing} -body {
    lindex [failure {bench {} ileak_1}] 1
} -match glob -result {*: no ileak_1, did a measure fail?}

test leak-garbled {a line that is not name = value} -body {
    lindex [failure {bench {q_0 {1.3e-08 V}}}] 1
} -match glob -result {*: unparsed line: q_0 = 1.3e-08 V}

test leak-not-number {a value that is not a number} -body {
    lindex [failure {bench {ileak_0 nan}}] 1
} -match glob -result {*: ileak_0 = nan is not a number}

test leak-twice {a value written twice} -body {
    set folder [run_folder {}]
    set channel [open [file join $folder leak.txt] a]
    puts $channel "ileak_0 = 10.5"
    close $channel
    lindex [failure {::habsize::leak::bench $folder 1.2}] 1
} -match glob -result {*: ileak_0 given twice}

test leak-unknown {a value the bench does not write} -body {
    set folder [run_folder {}]
    set channel [open [file join $folder leak.txt] a]
    puts $channel "ileak_2 = 10.5"
    close $channel
    lindex [failure {::habsize::leak::bench $folder 1.2}] 1
} -match glob -result {*: unknown value ileak_2}

test leak-main-vdd {a supply that is not a number} -body {
    list [catch {::habsize::leak::main [list [run_folder {}] 1.2V]} message] $message
} -result {1 {VDD 1.2V is not a supply voltage}}

# hand sum: PG, PD, PU and RA are off in hold, PX and RD are not counted
set constants {
    pg {ioff 2.4e-13} pd {ioff 7.1e-13} pu {ioff 1.8e-9} px {ioff 5.0e-9}
    ra {ioff 1.8e-14} rd {ioff 9.0e-9}
}

test leak-hand-sum {the four off currents added} -body {
    set result [::habsize::leak::hand $constants]
    list [format %.6g [dict get $result total]] [dict get $result parts]
} -result {1.80097e-09 {pg 2.4e-13 pd 7.1e-13 pu 1.8e-9 ra 1.8e-14}}

test leak-hand-against-arithmetic {the sum against the same four added by hand} -body {
    expr {abs([dict get [::habsize::leak::hand $constants] total] - (0.24 + 0.71 + 1800 + 0.018) * 1e-12) < 1e-18}
} -result 1

test leak-hand-missing {a device without an off current} -body {
    failure {::habsize::leak::hand [dict remove $constants ra]}
} -result {{HABSIZE LEAK} {no off current of ra}}

test leak-hand-negative {a negative off current} -body {
    failure {::habsize::leak::hand [dict set constants pu ioff -1e-9]}
} -result {{HABSIZE LEAK} {off current of pu is -1e-9}}

file delete -force [file join [temporaryDirectory] leak_run] [file join [temporaryDirectory] leak_none]

cleanupTests
