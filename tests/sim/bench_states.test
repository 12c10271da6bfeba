# The column's read and droop benches and the leak bench check the states that they write
# (design review R5): a misnamed state node, a wrong stored state or a write
# that does not happen must fail the run. Each case is one change to the built deck, run by signoff sim
# on the schematic at tt through tests/cases/benches/states.toml.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root habsize compare.tcl]
cd $root
set out [file join $root build bench_states]
file delete -force $out
file mkdir $out

# the bench's deck with its changes, each made once, run; {exit output}
proc mutated {bench changes case} {
    global out
    set deck [::habsize::compare::slurp build/benches/$bench.spice]
    foreach {pattern replacement} $changes {
        set count [regsub -all -line $pattern $deck $replacement deck]
        if {$count != 1} {
            error "$bench: '$pattern' found $count times, not once"
        }
    }
    set channel [open [file join $out $bench.spice] w]
    puts -nonewline $channel $deck
    close $channel
    set code [catch {exec signoff sim tests/cases/benches/states.toml $bench --corner tt --samples 0 \
        --schematic --out [file join $out $case] 2>@1} output]
    return [list $code $output]
}

# a run failed with no figure of its own
proc refused {result figure} {
    lassign $result code output
    expr {$code != 0 && ![regexp "\\m$figure=\[0-9\]" $output]}
}

# each write bitline driven by the other's source
set swap {{^Vwbl WBL } {Vwbl WBLB } {^Vwblb WBLB } {Vwblb WBL }}

test bench-states-read-unchanged {the read deck as built passes through the case's configuration} -body {
    lassign [mutated read {} read_unchanged] code output
    list $code [regexp {tread=[0-9]} $output]
} -result {0 1}

test bench-states-read-misnamed {read: Q probed under a name that resolves to nothing} -body {
    refused [mutated read {{v\(xdut\.q\$row\)} {v(xdut.qq$row)}} read_misnamed] tread
} -result 1

test bench-states-read-swapped {read: the write data swapped, so every row holds the other state} -body {
    set result [mutated read $swap read_swapped]
    list [refused $result tread] [regexp {row 0 does not hold} [lindex $result 1]]
} -result {1 1}

test bench-states-read-unwritten {read: the last write of row 15 left out, so it keeps the '1' before it} -body {
    set result [mutated read {{^Vwla WLA GND .*$} {Vwla WLA GND pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0)}} read_unwritten]
    list [refused $result tread] [regexp {row 15 does not hold} [lindex $result 1]]
} -result {1 1}

test bench-states-droop-misnamed {droop: QB probed under a name that resolves to nothing} -body {
    refused [mutated droop {{v\(xdut\.qb\$row\)} {v(xdut.qbb$row)}} droop_misnamed] droop
} -result 1

test bench-states-droop-swapped {droop: the write data swapped, so every row holds the other state} -body {
    set result [mutated droop $swap droop_swapped]
    list [refused $result droop] [regexp {row 0 does not hold} [lindex $result 1]]
} -result {1 1}

test bench-states-droop-unwritten {droop: the last write of rows 0 to 14 left out, so they keep the '1' before it} -body {
    set result [mutated droop {{^Vwlr WLR GND .*$} {Vwlr WLR GND pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)}} droop_unwritten]
    list [refused $result droop] [regexp {row 0 does not hold} [lindex $result 1]]
} -result {1 1}

test bench-states-leak-unchanged {the leak deck as built passes through the case's configuration} -body {
    lassign [mutated leak {} leak_unchanged] code output
    list $code [regexp {ileak=[0-9]} $output]
} -result {0 1}

test bench-states-leak-misnamed {leak: Q probed under a name that resolves to nothing} -body {
    refused [mutated leak {{find v\(q\) at=60u} {find v(qq) at=60u}} leak_misnamed] ileak
} -result 1

test bench-states-leak-swapped {leak: the write data swapped, so each hold has the other state} -body {
    set result [mutated leak $swap leak_swapped]
    list [refused $result ileak] [regexp {state '0' not held} [lindex $result 1]]
} -result {1 1}

test bench-states-leak-unwritten {leak: the second write left out, so the '0' stays} -body {
    set result [mutated leak {{^Vwl WL GND .*$} {Vwl WL GND pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)}} leak_unwritten]
    list [refused $result ileak] [regexp {state '1' not held} [lindex $result 1]]
} -result {1 1}

cleanupTests
