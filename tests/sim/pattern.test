# Pattern bench cases, each one signoff sim at tt on the schematic

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root habsize compare.tcl]
cd $root
set out [file join $root build pattern_cases]
file delete -force $out
file mkdir $out

# a copy under build/pattern_cases with each change made once
proc copy {source changes} {
    global out
    set text [::habsize::compare::slurp $source]
    foreach {pattern replacement} $changes {
        set count [regsub -all -line $pattern $text $replacement text]
        if {$count != 1} {
            error "$source: '$pattern' found $count times, not once"
        }
    }
    set channel [open [file join $out [file tail $source]] w]
    puts -nonewline $channel $text
    close $channel
}

# one run at tt on the schematic; {exit output log}
proc simulate {config case} {
    global out
    set folder [file join $out $case]
    set code [catch {exec signoff sim $config pattern --corner tt --schematic -j 1 \
        --out $folder 2>@1} output]
    set log [file join $folder spec pattern tt run.log]
    set text [expr {[file exists $log] ? [::habsize::compare::slurp $log] : {}}]
    return [list $code $output $text]
}

# times of the built deck in ns
set deck [::habsize::compare::slurp build/benches/pattern.spice]
if {![regexp -line {let sample = \(\$cycle \+ 1\) \* ([0-9.]+)n - } $deck -> cycle]} {
    error "build/benches/pattern.spice: no cycle time"
}

test pattern-built {the deck and the array as built read back every bit at tt} -body {
    lassign [simulate signoff/ppn10t.toml built] code output
    list $code [regexp {\merrors=0\M} $output] [regexp {\merrors_0v9=0\M} $output]
} -result {0 1 1}

# Cell (6,1) is written '1' in the checkerboard and '0' in its inverse. The
# bench plots Q of cell (3,5), so that net must stay.
test pattern-stuck-cell {cell (6,1) with Q tied to VSS is wrong once, in the checkerboard} -body {
    copy build/benches/pattern.spice {}
    copy xschem/ppn10t_array8x8.spice {{^(x6_1 .*) q6_1 } {\1 VSS }}
    lassign [simulate tests/cases/benches/pattern.toml stuck] code output log
    list [regexp {\merrors=1\M} $output] \
        [llength [regexp -all -inline {read wrong in cycle \d+ at 1.2 V} $log]] \
        [regexp {row 6 column 1 read wrong in cycle 7 at 1.2 V} $log]
} -result {1 1 1}

test pattern-cut-short {a transient that ends before the last read is sampled gives no count} -body {
    set stop [expr {16.5 * $cycle}]
    copy build/benches/pattern.spice [list {^(\s*tran \S+) \S+} "\\1 ${stop}n"]
    copy xschem/ppn10t_array8x8.spice {}
    lassign [simulate tests/cases/benches/pattern.toml cut] code output log
    list [regexp {\merrors=[0-9]} $output] [regexp -line {^errors = failed$} $log] \
        [regexp {8 of 128 bits not sampled at 1.2 V} $log]
} -result {0 1 1}

# The bench's own comparator of column 0 alone, RBL 10 mV either side of
# VDD/2 at both supplies; a bit is read '1' when its output is above VDD/2.
proc sensed {supply rbl} {
    global deck out
    if {![regexp -line {^Bcmp0 .*$} $deck comparator]} {
        error "build/benches/pattern.spice: no comparator of column 0"
    }
    set file [file join $out comparator_${supply}_$rbl.spice]
    set channel [open $file w]
    puts $channel "* comparator of the pattern bench\nVsupply VDD GND $supply\nVrbl RBL0 GND $rbl\n$comparator"
    puts $channel ".control\nset num_threads=1\nop\nprint v(CMP0)\n.endc\n.end"
    close $channel
    set output [exec ngspice -b $file 2>@1]
    if {![regexp -nocase {v\(cmp0\) = ([-0-9.e+]+)} $output -> level]} {
        error "$file: no comparator output"
    }
    expr {$level > $supply / 2.0}
}

test pattern-comparator-threshold {RBL 10 mV above and below VDD/2, at 1.2 and 0.9 V} -body {
    list [sensed 1.2 0.61] [sensed 1.2 0.59] [sensed 0.9 0.46] [sensed 0.9 0.44]
} -result {1 0 1 0}

cleanupTests
