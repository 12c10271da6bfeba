# read and droop figures of a signoff run folder as markdown tables
#
# usage: tclsh runs/column_table.tcl ?build/signoff/ppn10t/spec?

package require Tcl 8.6

set folder [expr {$argc ? [lindex $argv 0] : "build/signoff/ppn10t/spec"}]
set corners {tt ss ff sf fs}

proc fail {message} {
    puts stderr "column_table.tcl: $message"
    exit 1
}

# figures of one run log; a figure printed as failed reads failed
proc printed {run names} {
    set file [file join $run run.log]
    if {[catch {open $file r} channel]} {
        fail "$file: cannot read"
    }
    set values [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $names} {
            if {[dict exists $values $name]} {
                fail "$file: $name printed twice"
            }
            if {$value ne "failed" && ![string is double -strict $value]} {
                fail "$file: $line"
            }
            dict set values $name $value
        }
    }
    close $channel
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$file: no $name"
        }
    }
    return $values
}

# runs of a bench at a corner: nominal, or {} where no row runs it, then
# samples 1 to 40
proc runs {bench corner {nominal_needed 1}} {
    set nominal [file join $::folder $bench $corner]
    if {![file isdirectory $nominal]} {
        if {$nominal_needed} {
            fail "$nominal: no run"
        }
        set nominal {}
    }
    set samples {}
    for {set k 1} {$k <= 40} {incr k} {
        set run [file join $::folder $bench ${corner}_sample_$k]
        if {![file isdirectory $run]} {
            fail "$run: no run"
        }
        lappend samples $run
    }
    list $nominal $samples
}

proc number {value digits} {
    if {$value eq "failed"} {
        return failed
    }
    format %.${digits}f $value
}

# nominal, least and greatest of the samples, and how many are over a limit
# or have no figure
proc summary {nominal values limit digits} {
    set measured [lsearch -all -inline -not -exact $values failed]
    set failed [expr {[llength $values] - [llength $measured]}]
    set over [llength [lmap value $measured {expr {$value > $limit ? 1 : [continue]}}]]
    set sorted [lsort -real $measured]
    if {$sorted eq {}} {
        set sorted {failed}
    }
    list [number $nominal $digits] [number [lindex $sorted 0] $digits] \
        [number [lindex $sorted end] $digits] [expr {$over + $failed}] $failed
}

# the whole table or, on a fault, nothing
set table {}
lappend table "| Corner | tread nominal (ns) | tread, 40 samples (ns) | Over 1 ns | tread_0v9 nominal (ns) | tread_0v9, 40 samples (ns) | Over 1 ns at 0.9 V |"
lappend table "|---|---|---|---|---|---|---|"
foreach corner $corners {
    lassign [runs read $corner] nominal samples
    set n [printed $nominal {tread tread_0v9}]
    set s [lmap run $samples {printed $run {tread tread_0v9}}]
    set cells {}
    foreach name {tread tread_0v9} {
        lassign [summary [dict get $n $name] [lmap v $s {dict get $v $name}] 1.0 4] nominal_value least greatest over failed
        set note [expr {$failed ? " ($failed with no fall in 5 ns)" : ""}]
        lappend cells $nominal_value "$least to $greatest" $over$note
    }
    lappend table "| $corner | [join $cells { | }] |"
}
lappend table ""

# the droop rows have samples only
lappend table "| Corner | droop, 40 samples (mV) | Over 50 mV | droop_0v9, 40 samples (mV) | Over 50 mV at 0.9 V | crbl (fF) |"
lappend table "|---|---|---|---|---|---|"
lassign [runs droop ff_temp_85 0] nominal samples
set s [lmap run $samples {printed $run {crbl droop droop_0v9}}]
set cells {}
foreach name {droop droop_0v9} {
    lassign [summary failed [lmap v $s {dict get $v $name}] 50 2] - least greatest over failed
    set note [expr {$failed ? " ($failed with no figure)" : ""}]
    lappend cells "$least to $greatest" $over$note
}
lassign [summary failed [lmap v $s {dict get $v crbl}] inf 3] - least greatest
lappend table "| ff, 85 °C | [join $cells { | }] | $least to $greatest |"
puts [join $table \n]
