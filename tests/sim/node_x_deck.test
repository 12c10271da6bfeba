# the node_x bench's read states, on the built deck with ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Each case is the built deck with a few changes, run by ngspice through the
# run folder that habsize sweep uses, at tt with the committed sizes. The
# butterflies take 50 mV steps in every changed deck to save time.

lappend auto_path [file join $root habsize]
package require habsize::run
package require habsize::table
set deck_file [file join $root build benches node_x.spice]
set coarse [list {^dc vq 0 \$supply 1e-3$} {dc vq 0 $supply 0.05} {^dc vqb 0 \$supply 1e-3$} {dc vqb 0 $supply 0.05}]

# figure and reason lines of the read, a printed value shown as "number"
proc read_lines {case changes} {
    global root deck_file
    if {![file exists $deck_file] || [file mtime $deck_file] < [file mtime [file join $root xschem node_x_tb.sch]]} {
        error "$deck_file is missing or older than xschem/node_x_tb.sch; run make benches"
    }
    set channel [open $deck_file r]
    set deck [read $channel]
    close $channel
    foreach {pattern replacement} $changes {
        set count [regsub -all -line $pattern $deck $replacement deck]
        if {$count != 1} {
            error "'$pattern' found $count times, not once"
        }
    }
    set folder [file join [temporaryDirectory] node_x_deck $case]
    file mkdir [file dirname $folder]
    set copy [file join [temporaryDirectory] node_x_deck $case.spice]
    set channel [open $copy w]
    puts -nonewline $channel $deck
    close $channel

    set spec [dict create bench node_x deck $copy post {} \
        corner {name tt process tt vdd 1.2 temp 27} seed 1 mismatch 0 \
        cells [file join $root build netlist ppn10t.spice] title "node_x.test: $case"]
    set script [::habsize::run::prepare $root $folder $spec]
    catch {exec sh $script}
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel

    set lines {}
    foreach line [split $log \n] {
        if {[regexp {^(vx|vx0|vx_1v0|vx0_1v0) = (\S+)$} $line -> name value]} {
            if {$value ne "failed" && [string is double -strict $value]} {
                set value number
            }
            lappend lines "$name = $value"
        } elseif {[regexp {^(vx|vx0|vx_1v0|vx0_1v0): (.*)$} $line -> name reason]} {
            # the reason without its voltages
            lappend lines "$name: [regsub -all {\s*[-+0-9.eE]+ V\M} $reason {}]"
        } elseif {[regexp {^Error: (.*)$} $line -> message]} {
            lappend lines "Error: [regsub -all {\s*[-+0-9.eE]+ V\M} $message {}]"
        }
    }
    return $lines
}

# a value printed by the deck as built
proc printed_value {case name} {
    set channel [open [file join [temporaryDirectory] node_x_deck $case run.log] r]
    set log [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
        error "no $name"
    }
    return $value
}

# probe nets of both copies forced, as fractions of VDD
proc forced {q1 qb1 q0 qb0} {
    list {^Vq QDRIVE GND 0$} "Vq QDRIVE GND 0\nVfq1 Q_VSS GND {$q1*vdd}\nVfqb1 QB_VSS GND {$qb1*vdd}\nVfq0 Q_VSS0 GND {$q0*vdd}\nVfqb0 QB_VSS0 GND {$qb0*vdd}"
}

test node_x-deck-built {the deck as built: both reads at both supplies, X low in '1' and at VDD in '0'} -body {
    set lines [read_lines built {}]
    list $lines [expr {[printed_value built vx] < 600}] [expr {[printed_value built vx0] > 1190}] \
        [expr {[printed_value built vx_1v0] < 500}] [expr {[printed_value built vx0_1v0] > 990}]
} -result {{{vx = number} {vx0 = number} {vx_1v0 = number} {vx0_1v0 = number}} 1 1 1 1}

test node_x-deck-limits-inside {every check just inside its limit prints all four} -body {
    read_lines inside [concat $coarse [forced 1 0.19 0 0.81] \
        {{^Vrbl RBL GND \{vdd\}$} {Vrbl RBL GND {vdd-0.9e-3}} {^    alterparam vdd=\$volts$} {    alterparam vdd=1.0009}}]
} -result {{vx = number} {vx0 = number} {vx_1v0 = number} {vx0_1v0 = number}}

test node_x-deck-one-past {xvss with QB at 0.21 of VDD, just past the 0.8 limit} -body {
    read_lines one_past [concat $coarse [forced 1 0.21 0 0.81]]
} -result {{Error: the vss reading does not hold Q high: Q and QB} {vx = failed} {vx: xvss does not hold Q high in the read: Q and QB} {vx0 = number} {vx_1v0 = failed} {vx_1v0: xvss does not hold Q high in the read: Q and QB} {vx0_1v0 = number}}

test node_x-deck-zero-past {xvss0 with QB at 0.79 of VDD, just past the 0.8 limit} -body {
    read_lines zero_past [concat $coarse [forced 1 0.19 0 0.79]]
} -result {{vx = number} {vx0 = failed} {vx0: xvss0 does not hold Q low in the read: Q and QB} {vx_1v0 = number} {vx0_1v0 = failed} {vx0_1v0: xvss0 does not hold Q low in the read: Q and QB}}

test node_x-deck-zero-holds-one {the nodeset of xvss0 in '1': the cell keeps it and vx0 fails} -body {
    read_lines zero_holds_one [concat $coarse {{^\.nodeset v\(Q_VSS0\)=0 v\(QB_VSS0\)=\{vdd\}$} {.nodeset v(Q_VSS0)={vdd} v(QB_VSS0)=0}}]
} -result {{vx = number} {vx0 = failed} {vx0: xvss0 does not hold Q low in the read: Q and QB} {vx_1v0 = number} {vx0_1v0 = failed} {vx0_1v0: xvss0 does not hold Q low in the read: Q and QB}}

test node_x-deck-one-holds-zero {the nodeset of xvss in '0': vx fails at both supplies} -body {
    read_lines one_holds_zero [concat $coarse {{v\(Q_VSS\)=\{vdd\} v\(QB_VSS\)=0} {v(Q_VSS)=0 v(QB_VSS)={vdd}}}]
} -result {{Error: the vss reading does not hold Q high: Q and QB} {vx = failed} {vx: xvss does not hold Q high in the read: Q and QB} {vx0 = number} {vx_1v0 = failed} {vx_1v0: xvss does not hold Q high in the read: Q and QB} {vx0_1v0 = number}}

test node_x-deck-rbl-past {RBL 1.1 mV below VDD, just past the 1 mV limit of the read lines} -body {
    read_lines rbl_past [concat $coarse {{^Vrbl RBL GND \{vdd\}$} {Vrbl RBL GND {vdd-1.1e-3}}}]
} -result {{vx = failed} {vx: the lines do not set a read (RWL, RBL, WL, WBL, WBLB)} {vx0 = failed} {vx0: the lines do not set a read (RWL, RBL, WL, WBL, WBLB)} {vx_1v0 = failed} {vx_1v0: the lines do not set a read (RWL, RBL, WL, WBL, WBLB)} {vx0_1v0 = failed} {vx0_1v0: the lines do not set a read (RWL, RBL, WL, WBL, WBLB)}}

test node_x-deck-rwl-low {RWL left low, as reset leaves it: no read at either supply} -body {
    read_lines rwl_low [concat $coarse {{^  alter vrwl dc = \$supply$} {  alter vrwl dc = 0}}]
} -result {{vx = failed} {vx: the lines do not set a read (RWL, RBL, WL, WBL, WBLB)} {vx0 = failed} {vx0: the lines do not set a read (RWL, RBL, WL, WBL, WBLB)} {vx_1v0 = failed} {vx_1v0: the lines do not set a read (RWL, RBL, WL, WBL, WBLB)} {vx0_1v0 = failed} {vx0_1v0: the lines do not set a read (RWL, RBL, WL, WBL, WBLB)}}

test node_x-deck-supply-past {the second read at 1.0011 V, just past the 1 mV limit} -body {
    read_lines supply_past [concat $coarse {{^    alterparam vdd=\$volts$} {    alterparam vdd=1.0011}}]
} -result {{vx = number} {vx0 = number} {vx_1v0 = failed} {vx_1v0: the supply is and not} {vx0_1v0 = failed} {vx0_1v0: the supply is and not}}

test node_x-deck-misnamed {XL of xvss0 probed under a name that resolves to nothing: no vx0, and the run fails} -body {
    set lines [read_lines misnamed [concat $coarse {{^        let \$zero = 1000 \* v\(xl_vss0\)$} {        let $zero = 1000 * v(xl_vssx)}}]]
    set figures [catch {::habsize::run::figures [file join [temporaryDirectory] node_x_deck misnamed]}]
    list [lsearch -all -inline -regexp $lines {^vx0(_1v0)? = }] [llength [lsearch -all -regexp $lines {^Error: .*xl_vssx}]] $figures
} -result {{} 2 1}

file delete -force [file join [temporaryDirectory] node_x_deck]

cleanupTests
