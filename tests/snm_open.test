# noise-source SNM of the snm_open bench

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases snm_open]
set curves [file join $root tests cases snm]
set script [file join $root habsize snm_open.tcl]
source $script

# grid and sweep of the case generator
source [file join $cases make_cases.tcl]
set up [grid -1.2 1.2]
set down [grid 1.2 -1.2]

# edge cases, written to the temporary folder
proc made {name noises first changes} {
    set channel [open [file join [temporaryDirectory] $name.txt] w]
    puts $channel [join [sweep $noises $first $changes] \n]
    close $channel
}
# index of 0.7 V on the rising grid
set at 1900
made write_up_no_old $up - {-1.1 w}
made write_up_stays $up 1 {0.100 w}
made hold_up_never $up 1 {}
made hold_up_found_again $up 1 {0.450 0 0.600 1}
made hold_up_one_state $up 1 {-0.050 0}
made hold_up_end_short [lreplace $up end end 1.1994] 1 {0.450 0}
made hold_up_end_near [lreplace $up end end 1.1996] 1 {0.450 0}
made hold_up_step_long [lreplace $up $at $at 0.7006] 1 {0.450 0}
made hold_up_step_near [lreplace $up $at $at 0.7004] 1 {0.450 0}
made hold_up_backwards [lreplace $up $at $at 0.6985] 1 {0.450 0}

# a case file, or else one made above
proc case {name} {
    set file [file join $::cases $name.txt]
    if {![file exists $file]} {
        set file [file join [temporaryDirectory] $name.txt]
    }
    ::habsize::snm_open::read_sweep $file
}

# figure of one mode in mV, from two sweep cases
proc noise {mode up down} {
    set result [::habsize::snm_open::noise_margin $mode [case $up] [case $down] 1.2]
    set rounded {}
    dict for {key value} $result {
        lappend rounded $key [format %.1f [expr {1e3 * $value}]]
    }
    return $rounded
}

# errorcode and message, with the folders left out
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] \
        [string map [list $::cases/ {} [temporaryDirectory]/ {}] $message]]
}

# run folder of the bench's file names
proc run_folder {folder} {
    file delete -force $folder
    file mkdir $folder
    foreach {mode curve} {hold right_smaller read left_smaller write write_gap} {
        foreach forced {q qb} {
            file copy [file join $::curves ${curve}_$forced.txt] [file join $folder open_${mode}_$forced.txt]
        }
        foreach sense {up down} {
            file copy [file join $::cases ${mode}_$sense.txt] [file join $folder noise_${mode}_$sense.txt]
        }
    }
    return $folder
}

proc script {args} {
    set channel [open |[list [info nameofexecutable] $::script {*}$args 2>@1] r]
    set output [string trimright [read $channel]]
    set status [catch {close $channel}]
    return [list $status [string map [list [temporaryDirectory]/ {}] $output]]
}

# hand figures: each lobe's flip lies midway between its last held and first lost point
test snm-open-hold-lobes {the smaller lobe, '0' smaller} -body {
    noise hold hold_up hold_down
} -result {lobe_1 450.5 lobe_0 430.5 snm 430.5}

test snm-open-read-lobes {the smaller lobe, '1' smaller} -body {
    noise read read_up read_down
} -result {lobe_1 420.5 lobe_0 440.5 snm 420.5}

test snm-open-write {noise that brings the old '1' back} -body {
    noise write write_up write_down
} -result {wsnm 299.5}

test snm-open-write-no-old {no old state within VDD of noise} -body {
    failure {noise write write_up_no_old write_down}
} -result {{HABSIZE SNM UNMEASURABLE} {no noise within 1.2 V brings the old state back}}

test snm-open-write-fails {old state kept without noise} -body {
    failure {noise write write_up_stays write_down}
} -result {{HABSIZE SNM UNMEASURABLE} {the old state stays without noise, so the write fails}}

test snm-open-never-flips {a '1' never lost} -body {
    failure {noise hold hold_up_never hold_down}
} -result {{HABSIZE SNM UNMEASURABLE} {the '1' never flips within 1.2 V of noise}}

test snm-open-found-again {a '1' lost and found again} -body {
    failure {noise hold hold_up_found_again hold_down}
} -result {{HABSIZE SNM UNMEASURABLE} {the '1' is lost and found again at 0.601 V of noise}}

test snm-open-one-state {a '1' lost below zero noise} -body {
    failure {noise hold hold_up_one_state hold_down}
} -result {{HABSIZE SNM UNMEASURABLE} {the cell holds one state only without noise}}

test snm-open-start-state {a down sweep that starts in '1'} -body {
    failure {noise hold hold_up hold_up}
} -result {{HABSIZE SNM UNMEASURABLE} {no '0' at -1.2 V of noise}}

# noise ends and steps, just inside and just past each limit
test snm-open-end-near {last point 0.4 mV short of VDD} -body {
    noise hold hold_up_end_near hold_down
} -result {lobe_1 450.5 lobe_0 430.5 snm 430.5}

test snm-open-end-short {last point 0.6 mV short of VDD} -body {
    failure {noise hold hold_up_end_short hold_down}
} -result {{HABSIZE SNM CURVE} {the noise runs from -1.2 to 1.1994 V, not from one rail to the other of 1.2 V}}

test snm-open-step-near {a 1.4 mV step} -body {
    noise hold hold_up_step_near hold_down
} -result {lobe_1 450.5 lobe_0 430.5 snm 430.5}

test snm-open-step-long {a 1.6 mV step, a missing point} -body {
    failure {noise hold hold_up_step_long hold_down}
} -result {{HABSIZE SNM CURVE} {no points between 0.699 and 0.7006 V of noise}}

test snm-open-backwards {noise turning back} -body {
    failure {case hold_up_backwards}
} -result {{HABSIZE SNM CURVE} {hold_up_backwards.txt:1901: noise 0.6985 does not run one way}}

test snm-open-garbled {a line of three numbers} -body {
    set file [file join [temporaryDirectory] garbled.txt]
    set channel [open $file w]
    puts $channel "0 -1.3 1.2 0\n1e-7 -1.299 1.2"
    close $channel
    failure {::habsize::snm_open::read_sweep $file}
} -result {{HABSIZE SNM CURVE} {garbled.txt:2: not a line of four numbers: 1e-7 -1.299 1.2}}

test snm-open-missing {a missing noise file} -body {
    failure {case nosuch}
} -result {{HABSIZE SNM CURVE} {nosuch.txt: no such noise file}}

# bench
test snm-open-bench {six figures in mV} -body {
    ::habsize::snm_open::bench [run_folder [file join [temporaryDirectory] run]] 1.2
} -result {{hsnm = 410.00} {rsnm = 410.00} {wsnm = 300.00} {wsnm_at_rail = 0} {hsnm_noise = 430.50} {rsnm_noise = 420.50} {wsnm_noise = 299.50}}

test snm-open-bench-no-flip {a write with no flip prints failed} -body {
    set folder [run_folder [file join [temporaryDirectory] run]]
    file copy -force [file join [temporaryDirectory] write_up_no_old.txt] [file join $folder noise_write_up.txt]
    lrange [::habsize::snm_open::bench $folder 1.2] 6 end
} -result {{wsnm_noise = failed} {wsnm_noise: no noise within 1.2 V brings the old state back}}

test snm-open-bench-short {a cut-short noise file fails the whole run} -body {
    set folder [run_folder [file join [temporaryDirectory] run]]
    file copy -force [file join [temporaryDirectory] hold_up_end_short.txt] [file join $folder noise_read_up.txt]
    failure {::habsize::snm_open::bench $folder 1.2}
} -result {{HABSIZE SNM CURVE} {run/noise_read_up.txt: the noise runs from -1.2 to 1.1994 V, not from one rail to the other of 1.2 V}}

test snm-open-bench-supply {a supply beyond the range of the curves} -body {
    failure {::habsize::snm_open::bench [run_folder [file join [temporaryDirectory] run]] 1.4}
} -result {{HABSIZE SNM CURVE} {run/open_hold_q.txt: forced voltage ends at 1.2, not at VDD 1.4}}

test snm-open-script-env {script mode reads SIGNOFF_DIR and SIGNOFF_VDD} -body {
    set ::env(SIGNOFF_DIR) [run_folder [file join [temporaryDirectory] run]]
    set ::env(SIGNOFF_VDD) 1.2
    set result [script bench]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]
} -result {0 {wsnm_noise = 299.50}}

test snm-open-script-missing {script mode exits 1 on a missing file} -body {
    set folder [run_folder [file join [temporaryDirectory] run]]
    file delete [file join $folder noise_hold_down.txt]
    script bench $folder 1.2
} -result {1 {snm_open.tcl: run/noise_hold_down.txt: no such noise file}}

test snm-open-script-supply {a supply that is not a voltage} -body {
    script bench [temporaryDirectory] 1v2
} -result {1 {snm_open.tcl: supply 1v2 is not a positive voltage}}

file delete -force [file join [temporaryDirectory] run] [file join [temporaryDirectory] garbled.txt]
foreach file [glob -nocomplain -directory [temporaryDirectory] hold_up_*.txt write_up_*.txt] {
    file delete $file
}
cleanupTests
