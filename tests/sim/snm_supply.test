# the snm bench names its curve files by supply, so a run that starts at
# 0.9 V must stop; runs signoff sim on the schematic at tt

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set out build/supply

test snm-bench-supply-0v9 {the snm bench started at 0.9 V fails} -body {
    if {[auto_execok signoff] eq {}} {
        error "signoff is not on PATH"
    }
    file delete -force $out
    file mkdir $out
    set log [file join $out sim.out]
    set status [catch {exec signoff sim signoff/ppn10t.toml snm --corner tt --schematic \
        --at vdd=0.9 --samples 0 --out [file join $out run] > $log 2>@1}]

    set channel [open $log r]
    set printed [read $channel]
    close $channel
    set channel [open [file join $out run spec snm tt_vdd_0.9 run.log] r]
    set run [read $channel]
    close $channel

    list $status [regexp {snm tt vdd=0.9: ngspice: exit code 3} $printed] \
        [regexp -line {^row wsnm_nominal, not measured} $printed] \
        [regexp -line {^snm bench: the run starts at 0.9 V and not at 1.2 V$} $run]
} -result {1 1 1 1}

cleanupTests
