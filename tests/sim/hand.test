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

# model write butterfly; constants of the hand bench at tt at the picked sizes
set model {pg {1.652e-4 0.4492} pd {6.393e-4 0.4904} pu {5.60e-5 0.2393} px {1.160e-4 0.2482}}

proc curve_file {file} {
    set channel [open $file r]
    set points {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne {} && [string index $line 0] ne "#"} {
            lappend points $line
        }
    }
    close $channel
    return $points
}

proc largest_gap {points file} {
    set largest 0.0
    foreach point $points line [curve_file $file] {
        set largest [expr {max($largest, abs([lindex $point 1] - [lindex $line 1]))}]
    }
    return $largest
}

test hand-model-ends {a held '1' written to '0': QB at VDD with Q at 0, Q at 0 with QB at VDD} -body {
    lassign [::habsize::hand::write_curves $model 1.2 12] curvea curveb
    rounded [list {*}[lindex $curvea 0] {*}[lindex $curveb end]]
} -result {0 1.2 1.2 0}

# second calculation: the curves that make_model.tcl typed out for the
# routine's tests, from Vt 0.40 V and k' 175 and 50 uA/V2 at PD 0.84/0.35
test hand-model-against-cases {the model's curves are those of the design notes' model cell} -body {
    set cases [file join $root tests cases snm]
    set notes {pg {4.41e-5 0.40} pd {4.2e-4 0.40} pu {6.0e-5 0.40} px {1.2e-4 0.40}}
    lassign [::habsize::hand::write_curves $notes 1.2 240] curvea curveb
    set gaps [list [largest_gap $curvea $cases/model_pg0p105_q.txt] \
        [largest_gap $curveb $cases/model_pg0p105_qb.txt]]
    set figure [::habsize::hand::wsnm $notes 1.2 1.0 240]
    list [expr {[tcl::mathfunc::max {*}$gaps] < 1e-6}] [format %.1f [expr {1e3 * [dict get $figure wsnm]}]]
} -result {1 126.5}

test hand-model-falls {WSNM falls as PG weakens, and a weak PG loses the write} -body {
    set figures [lmap strength {1.0 0.5 0.35} {
        format %.1f [expr {1e3 * [dict get [::habsize::hand::wsnm $model 1.2 $strength 60] wsnm]}]
    }]
    list {*}$figures [failure {::habsize::hand::wsnm $model 1.2 0.2 60}]
} -result {482.5 309.9 136.9 {{HABSIZE SNM UNMEASURABLE} {the curves cross again, so the old state survives the write}}}

test hand-weakest-orders {the bracket in either order gives the same least strength} -body {
    set up [::habsize::hand::weakest $model 1.2 0.15 0.3 0.5 60 4]
    set down [::habsize::hand::weakest $model 1.2 0.15 0.5 0.3 60 4]
    dict with up {}
    list [expr {$up eq $down}] [rounded [list $strength $below]] \
        [expr {$wsnm >= 0.15 && $wsnm_below < 0.15}]
} -result {1 {0.3625 0.35} 1}

# the limit 0.1 mV either side of the strong end's own figure
test hand-weakest-just-past {a limit just above the strong end's figure fails, just below it holds} -body {
    set top [dict get [::habsize::hand::wsnm $model 1.2 1.0 60] wsnm]
    set held [::habsize::hand::weakest $model 1.2 [expr {$top - 1e-4}] 0.2 1.0 60 3]
    set missed [failure {::habsize::hand::weakest $model 1.2 [expr {$top + 1e-4}] 0.2 1.0 60 3}]
    list [expr {[dict get $held strength] > 0.9}] $missed
} -result {1 {{HABSIZE HAND} {WSNM 482.55 mV at PG strength 1 is below the 482.65 mV limit}}}

test hand-weakest-no-bracket {a weak end that meets the limit, a strong end that loses the write} -body {
    list [failure {::habsize::hand::weakest $model 1.2 0.15 0.5 1.0 60 3}] \
        [failure {::habsize::hand::weakest $model 1.2 0.15 0.1 0.2 60 3}]
} -result {{{HABSIZE HAND} {WSNM 309.94 mV at PG strength 0.5 already meets the 150.00 mV limit}} {{HABSIZE HAND} {the old state survives the write at PG strength 0.2}}}

test hand-weakest-bad-input {limit, strengths, rounds, steps, supply and constants} -body {
    lmap script {
        {::habsize::hand::weakest $model 1.2 0 0.2 1.0}
        {::habsize::hand::weakest $model 1.2 0.15 -0.2 1.0}
        {::habsize::hand::weakest $model 1.2 0.15 0.5 0.5}
        {::habsize::hand::weakest $model 1.2 0.15 0.2 1.0 60 0}
        {::habsize::hand::weakest $model 1.2 0.15 0.2 1.0 1}
        {::habsize::hand::weakest $model 0 0.15 0.2 1.0}
        {::habsize::hand::weakest [dict remove $model px] 1.2 0.15 0.2 1.0}
        {::habsize::hand::wsnm [dict replace $model pd {-1e-4 0.49}] 1.2 1.0}
        {::habsize::hand::wsnm $model 1.2 x}
    } {failure $script}
} -result {{{HABSIZE HAND} {limit 0 V is not above 0}} {{HABSIZE HAND} {PG strength -0.2 is not above 0}} {{HABSIZE HAND} {PG strengths 0.5 and 0.5 make no bracket}} {{HABSIZE HAND} {rounds 0 is not a whole number of at least 1}} {{HABSIZE HAND} {steps 1 is not a whole number of at least 2}} {{HABSIZE HAND} {supply 0 V is not above 0}} {{HABSIZE HAND} {no k and Vt of px}} {{HABSIZE HAND} {pd: k -1e-4 and Vt 0.49 are not a positive k and a Vt}} {{HABSIZE HAND} {PG strength x is not above 0}}}

test hand-main-typed {constants typed on the command line} -body {
    list [failure {::habsize::hand::main {weakest 1.2 0.15 0.2 1.0 1,1 1,1 1,1}}] \
        [failure {::habsize::hand::main {wsnm 1.2 1.0 1,1 1,1 1,1 1e-4}}]
} -match glob -result {{NONE {usage: tclsh habsize/hand.tcl bench*}} {NONE {px: 1e-4 is not K,VT}}}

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
