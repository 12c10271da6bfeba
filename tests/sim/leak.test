# hand sum of off currents against the leak bench on the extracted cell, tt,
# 25 C; runs the device decks of habsize first and signoff sim. Then the
# bench at a point of the README's sizing grid, through habsize sweep.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require habsize::sizes
package require habsize::first
source [file join $root habsize leak.tcl]
source [file join $root habsize compare.tcl]
cd $root
set out [file join $root build leak_hand]
file delete -force $out
file mkdir $out

test leak-hand-against-bench {hand sum within a factor of 1.5 of the bench, both ways} -body {
    if {[auto_execok signoff] eq {}} {
        error "signoff is not on PATH"
    }
    set sizes [::habsize::sizes::read [file join $root sizes ppn10t.param] ppn10t]
    set constants [::habsize::first::constants $root ppn10t $sizes 1.2 [file join $out devices] 25]
    set hand [expr {1e12 * [dict get [::habsize::leak::hand $constants] total]}]

    catch {exec signoff sim signoff/ppn10t.toml leak --corner tt --at temp=25 \
        --samples 0 --out $out/run > $out/sim.out 2>@1}
    set bench [::habsize::compare::figure \
        [::habsize::compare::printed $out/run/spec/leak/tt_temp_25.0/post.log] ileak leak]
    puts [format "ileak at tt, 25 C: hand %.1f pA, leak bench %.1f pA" $hand $bench]
    expr {$hand < 1.5 * $bench && $bench < 1.5 * $hand}
} -result 1

# point 3 of the README's grid at ss and 27 C, where the current still moves
# more than the bench's check allows at the end of its hold
test leak-settled-grid-point {wpd 0.42, lpu 0.50: the leak bench settles at ss} -body {
    set status [catch {exec tclsh bin/habsize sweep ppn10t -vary {wpd 0.42:0.42:0.21 lpu 0.50:0.50:0.15} \
        -corners ss -benches leak -j 2 -out $out/sweep > $out/sweep.out 2>@1}]
    if {$status} {
        foreach log [glob -nocomplain build/runs/sweep.*/p1/ss/leak/post.log] {
            puts [string trim [read [set channel [open $log]]][close $channel]]
        }
    }
    set status
} -result 0

cleanupTests
