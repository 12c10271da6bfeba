# square-law hand estimate of the write trip, and its comparison with the
# write_trip bench on the schematic at tt; runs signoff sim

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root habsize hand.tcl]
source [file join $root habsize compare.tcl]
cd $root
set fixture [file join $root tests fixtures cells.spice]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] $message]
}

proc rounded {values {digits 4}} {
    lmap value $values {format %.${digits}g $value}
}

# square law: k 300 uA/V2 and Vt 0.5 V give 6 and 73.5 uA at 0.7 and 1.2 V
test hand-fit {k and Vt through two saturation points} -body {
    rounded [::habsize::hand::fit 6e-6 73.5e-6 0.7 1.2]
} -result {0.0003 0.5}

test hand-fit-falling {currents that do not rise} -body {
    failure {::habsize::hand::fit 73.5e-6 6e-6 0.7 1.2}
} -result {{HABSIZE HAND} {currents 73.5e-6 and 6e-6 A at 0.7 and 1.2 V do not rise}}

test hand-ids-regions {off, saturated, linear, reversed} -body {
    rounded [list [::habsize::hand::ids 3e-4 0.5 0.4 1.2] [::habsize::hand::ids 3e-4 0.5 1.2 1.2] \
        [::habsize::hand::ids 3e-4 0.5 1.2 0.2] [::habsize::hand::ids 3e-4 0.5 1.2 -0.2]]
} -result {0 7.35e-05 3.6e-05 0}

test hand-bisect {root of a rising line} -body {
    rounded [::habsize::hand::bisect {apply {x {expr {$x - 0.3}}}} 0.0 1.0]
} -result 0.3

test hand-bisect-none {no sign change} -body {
    failure {::habsize::hand::bisect {apply {x {expr {$x + 0.3}}}} 0.0 1.0}
} -result {{HABSIZE HAND} {no root between 0.0 and 1.0 V}}

test hand-stack-off {PU off gives no current} -body {
    ::habsize::hand::stack {pu {5.6e-5 0.24} px {1.16e-4 0.25}} 1.2 1.1 0.6
} -result 0.0

# at the trip, PGL sinks exactly what the stack sources
test hand-trip-balance {the trip WBL balances PGL against the pull-up} -body {
    set constants {pg {2.92e-4 0.479} pd {4.154e-4 0.491} pu {5.6e-5 0.239} px {1.16e-4 0.248}}
    set result [::habsize::hand::trip $constants 1.2]
    set vm [dict get $result vm]
    set wbl [dict get $result vtrip]
    set sunk [::habsize::hand::ids 2.92e-4 0.479 [expr {1.2 - $wbl}] [expr {$vm - $wbl}]]
    list [expr {abs($sunk - [dict get $result pullup]) < 1e-12}] [expr {$wbl > 0 && $wbl < $vm}]
} -result {1 1}

test hand-trip-stronger-access {a stronger PG trips at a higher WBL} -body {
    set weak {pg {2.92e-4 0.479} pd {4.154e-4 0.491} pu {5.6e-5 0.239} px {1.16e-4 0.248}}
    set strong [dict replace $weak pg {5.84e-4 0.479}]
    expr {[dict get [::habsize::hand::trip $strong 1.2] vtrip] > [dict get [::habsize::hand::trip $weak 1.2] vtrip]}
} -result 1

# sizes and currents
test hand-sizes {model, W and L of the four devices} -body {
    ::habsize::hand::sizes [::habsize::variant::slurp $fixture]
} -result {pg {sky130_fd_pr__nfet_01v8_lvt 0.63 0.35} pd {sky130_fd_pr__nfet_01v8_lvt 0.84 0.35} pu {sky130_fd_pr__pfet_01v8_lvt 0.42 0.35} px {sky130_fd_pr__pfet_01v8_lvt 0.84 0.35}}

test hand-sizes-extracted {a netlist without the schematic's names} -body {
    set text [string map {XPGL X0} [::habsize::variant::slurp $fixture]]
    failure {::habsize::hand::sizes $text}
} -result {{HABSIZE HAND} {no single XPGL in the cell netlist; is it the schematic?}}

test hand-constants-missing {a current missing from the device run} -body {
    failure {::habsize::hand::constants "id_pg1 = 7.15e-06\nid_pg2 = 7.60e-05\n" 1.2}
} -result {{HABSIZE HAND} {no single current id_pd1 in the device run}}

test hand-constants-twice {a current printed twice} -body {
    failure {::habsize::hand::constants "id_pg1 = 7.15e-06\nid_pg1 = 7.15e-06\n" 1.2}
} -result {{HABSIZE HAND} {no single current id_pg1 in the device run}}

# the hand estimate against the bench, tt, schematic
test hand-against-bench {hand vtrip within 10% of the write_trip bench at tt} -body {
    if {[auto_execok signoff] eq {}} {
        error "signoff is not on PATH"
    }
    set out build/hand
    file mkdir $out
    catch {exec signoff sim signoff/ppn10t.toml hand write_trip --corner tt --schematic \
        --samples 0 --out $out/run > $out/sim.out 2>@1}
    set hand [::habsize::compare::figure \
        [::habsize::compare::printed $out/run/spec/hand/tt/command.log] vtrip_hand hand]
    set bench [::habsize::compare::logged $out/run/spec/write_trip/tt/run.log vtrip]
    puts [format "vtrip at tt: hand %.1f mV, write_trip bench %.1f mV" $hand $bench]
    expr {$hand > 0.9 * $bench && $hand < 1.1 * $bench}
} -result 1

cleanupTests
