# run pool: one shell script a run, as many at once as there are cores
#
# Each job is a folder with its script and a finishing command, which reads
# the run's results and raises on a bad run. The first failure ends the
# pool: the runs still going are killed, and the error names the folder.

package require Tcl 8.6

namespace eval ::habsize::pool {
    variable state
}

proc ::habsize::pool::fail {message} {
    return -code error -level 1 -errorcode {HABSIZE POOL} $message
}

proc ::habsize::pool::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        fail "nproc: cannot count the cores"
    }
    return $count
}

# -j as given, a whole number of at least 1, or the core count
proc ::habsize::pool::width {text} {
    if {$text eq {}} {
        return [cores]
    }
    if {![regexp {^[1-9][0-9]*$} $text]} {
        fail "-j $text is not a whole number of runs at once"
    }
    return $text
}

# jobs: list of dicts with folder, script and finish (a command prefix called
# with the folder); returns the finish results in job order
proc ::habsize::pool::run {jobs width label} {
    variable state
    array unset state
    set state(jobs) $jobs
    set state(total) [llength $jobs]
    set state(next) 0
    set state(done) 0
    set state(failed) 0
    set state(error) {}
    set state(running) {}
    set state(label) $label
    set state(step) [expr {max(1, $state(total) / 20)}]
    set state(results) [lrepeat $state(total) {}]

    if {$state(total) == 0} {
        return {}
    }
    while {[llength $state(running)] < $width && $state(next) < $state(total)} {
        start
    }
    while {[llength $state(running)]} {
        vwait ::habsize::pool::state(tick)
    }
    if {$state(error) ne {}} {
        fail $state(error)
    }
    return $state(results)
}

proc ::habsize::pool::start {} {
    variable state
    set index $state(next)
    incr state(next)
    set job [lindex $state(jobs) $index]
    set channel [open |[list sh [dict get $job script] 2>@1] r]
    fconfigure $channel -blocking 0
    lappend state(running) $channel
    fileevent $channel readable [list ::habsize::pool::readable $channel $index]
}

proc ::habsize::pool::readable {channel index} {
    variable state
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    set position [lsearch -exact $state(running) $channel]
    set state(running) [lreplace $state(running) $position $position]
    set job [lindex $state(jobs) $index]
    set folder [dict get $job folder]

    if {$state(error) eq {}} {
        # a run's own logs say more than its exit code
        if {[catch {{*}[dict get $job finish] $folder} result]} {
            set failure $result
        } elseif {$status} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                set message "exit code [lindex $code end]"
            }
            set failure "$folder: run failed, $message"
        } else {
            set failure {}
            lset state(results) $index $result
        }
        incr state(done)
        if {$failure ne {}} {
            incr state(failed)
            set state(error) $failure
            progress 1
            stop
        } else {
            progress [expr {$state(done) == $state(total)}]
            if {$state(next) < $state(total)} {
                start
            }
        }
    }
    set state(tick) 1
}

proc ::habsize::pool::progress {force} {
    variable state
    if {$force || $state(done) % $state(step) == 0} {
        puts "$state(label): $state(done)/$state(total) runs done, $state(failed) failed"
        flush stdout
    }
}

# kill the runs still going
proc ::habsize::pool::stop {} {
    variable state
    foreach channel $state(running) {
        foreach process [pid $channel] {
            catch {exec pkill -TERM -P $process}
            catch {exec kill -TERM $process}
        }
        catch {close $channel}
    }
    set state(running) {}
}

package provide habsize::pool 0.1
