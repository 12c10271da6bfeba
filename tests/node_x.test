# hold SNM of the node_x bench

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases snm]
set script [file join $root habsize node_x.tcl]
source $script

# run folder with one analytic case for each reading
proc run_folder {vss input output} {
    global cases
    set folder [file join [temporaryDirectory] node_x_run]
    file delete -force $folder
    file mkdir $folder
    foreach reading {vss input output} name [list $vss $input $output] {
        foreach forced {q qb} {
            file copy [file join $cases ${name}_$forced.txt] [file join $folder node_x_${reading}_$forced.txt]
        }
    }
    return $folder
}

# curve file of the given lines in a run folder
proc rewrite {folder name lines} {
    set channel [open [file join $folder $name] w]
    puts $channel [join $lines \n]
    close $channel
}

# errorcode and message, with the folder left out
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] [string map [list [temporaryDirectory]/ {}] $message]]
}

# exit status and output of script mode
proc script {args} {
    global script
    set channel [open |[list [info nameofexecutable] $script {*}$args 2>@1] r]
    set output [string trimright [read $channel]]
    set status [catch {close $channel} message options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status [string map [list [temporaryDirectory]/ {}] $output]]
}

# known figures of the worked example
test node_x-figures {three readings, smaller lobes of the hand figures} -body {
    ::habsize::node_x::bench [run_folder right_smaller equal left_smaller] 1.2
} -result {{hsnm_vss = 410.00} {hsnm_input = 450.00} {hsnm_output = 410.00}}

test node_x-one-state {a butterfly with one state prints failed, never a number} -body {
    set lines [::habsize::node_x::bench [run_folder equal write_gap equal] 1.2]
    lrange $lines 1 2
} -result {{hsnm_input = failed} {hsnm_input: the curves have no metastable crossing, so the cell holds one state only}}

# broken curve files
test node_x-file-missing {a missing curve fails the whole run} -body {
    set folder [run_folder equal equal equal]
    file delete [file join $folder node_x_output_qb.txt]
    failure {::habsize::node_x::bench $folder 1.2}
} -result {{HABSIZE SNM CURVE} {node_x_run/node_x_output_qb.txt: no such curve file}}

test node_x-file-garbled {a garbled line fails the whole run} -body {
    set folder [run_folder equal equal equal]
    rewrite $folder node_x_input_q.txt {{0.00 1.20} {0.01 1.2x} {0.02 1.20}}
    failure {::habsize::node_x::bench $folder 1.2}
} -result {{HABSIZE SNM CURVE} {node_x_run/node_x_input_q.txt:2: not a line of two numbers: 0.01 1.2x}}

test node_x-file-cut-short {a sweep that starts late fails} -body {
    set folder [run_folder equal equal equal]
    set lines {}
    for {set step 40} {$step <= 120} {incr step} {
        set in [expr {$step / 100.0}]
        lappend lines [format "%.2f %.4f" $in [expr {min(1.2, max(0.0, 0.6 - 4 * ($in - 0.6)))}]]
    }
    rewrite $folder node_x_vss_qb.txt $lines
    failure {::habsize::node_x::bench $folder 1.2}
} -result {{HABSIZE SNM CURVE} {node_x_run/node_x_vss_qb.txt: forced voltage starts at 0.4, not at 0}}

test node_x-file-gap {a sweep with missing points fails} -body {
    set folder [run_folder equal equal equal]
    rewrite $folder node_x_vss_q.txt {{0.0 1.2} {0.3 1.2} {0.4 1.2} {0.9 0.0} {1.2 0.0}}
    failure {::habsize::node_x::bench $folder 1.2}
} -result {{HABSIZE SNM CURVE} {node_x_run/node_x_vss_q.txt: forced voltage jumps from 0.4 by 0.5 V}}

test node_x-wrong-supply {curves of another supply fail} -body {
    failure {::habsize::node_x::bench [run_folder equal equal equal] 0.9}
} -result {{HABSIZE SNM CURVE} {node_x_run/node_x_vss_q.txt: forced voltage ends at 1.2, not at VDD 0.9}}

# script mode
test node_x-script-signoff {script mode reads SIGNOFF_DIR and SIGNOFF_VDD} -body {
    set ::env(SIGNOFF_DIR) [run_folder right_smaller equal left_smaller]
    set ::env(SIGNOFF_VDD) 1.2
    set result [script]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    set result
} -result {0 {hsnm_vss = 410.00
hsnm_input = 450.00
hsnm_output = 410.00}}

test node_x-script-missing {script mode exits 1 on a missing file} -body {
    set folder [run_folder equal equal equal]
    file delete [file join $folder node_x_vss_q.txt]
    script $folder 1.2
} -result {1 {node_x.tcl: node_x_run/node_x_vss_q.txt: no such curve file}}

test node_x-script-usage {script mode without a folder} -body {
    lindex [script] 0
} -result 1

file delete -force [file join [temporaryDirectory] node_x_run]
cleanupTests
