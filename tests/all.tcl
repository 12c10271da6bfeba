# runner for make test
#
# Every *.test file runs in its own tclsh, which reports each test's outcome
# to a results file. Tests named in misses.txt may fail without failing the
# run, but a listed test that passes, or a listed name that matches no test,
# fails it.

package require Tcl 8.6

# the test files and what they read are UTF-8 whatever the locale
encoding system utf-8

# one test file, in the child
proc run_file {file results} {
    set ::argv {}
    package require tcltest 2.5

    # own scratch folder, so that runs side by side never share files
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set scratch [file join $base habsize-test-[pid]]
    file delete -force $scratch
    file mkdir $scratch
    ::tcltest::configure -tmpdir $scratch
    set ::results [open $results w]
    fconfigure $::results -buffering line

    # outcome of each test
    rename ::tcltest::test ::tcltest::PlainTest
    proc ::tcltest::test {name args} {
        variable numTests
        set before [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
        uplevel 1 [list ::tcltest::PlainTest $name {*}$args]
        set after [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
        foreach outcome {passed failed skipped} old $before new $after {
            if {$new > $old} {
                puts $::results [list $name $outcome]
            }
        }
    }

    set status [catch {uplevel #0 [list source $file]} message]
    file delete -force $scratch
    if {$status} {
        puts $::results [list {} error $message]
        exit 1
    }
    puts $::results [list {} done]
    exit 0
}

# listed misses, name -> reason
proc read_misses {file} {
    if {[catch {open $file r} channel]} {
        error "$file: cannot read"
    }
    set text [read $channel]
    close $channel

    set misses [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "$file:$number: test name without a reason"
        }
        if {[dict exists $misses $name]} {
            error "$file:$number: $name listed twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

if {[lindex $argv 0] eq "-file" && [llength $argv] == 3} {
    run_file [lindex $argv 1] [lindex $argv 2]
}

# options
set testdir [file dirname [file normalize [info script]]]
if {[llength $argv] == 2 && [lindex $argv 0] eq "-testdir"} {
    set testdir [file normalize [lindex $argv 1]]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh all.tcl ?-testdir DIR?"
    exit 1
}
fconfigure stdout -buffering line

set passed 0
set failed 0
set listed 0
set skipped 0

if {[catch {read_misses [file join $testdir misses.txt]} misses]} {
    puts $misses
    set misses [dict create]
    incr failed
}

# test files
set outcomes [dict create]
foreach file [lsort [glob -nocomplain -directory $testdir -types f *.test]] {
    set channel [file tempfile results]
    close $channel
    set status [catch {
        exec [info nameofexecutable] [file normalize [info script]] -file $file $results \
            >@ stdout 2>@ stderr
    }]

    set channel [open $results r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    file delete $results

    set ending {did not run to its end}
    foreach line $lines {
        lassign $line name outcome message
        if {$name ne {}} {
            if {[dict exists $outcomes $name]} {
                puts "test name used twice: $name"
                incr failed
            }
            dict set outcomes $name $outcome
        } elseif {$outcome eq "error"} {
            set ending "failed to load: $message"
        } elseif {$outcome eq "done" && !$status} {
            set ending {}
        }
    }
    if {$ending ne {}} {
        puts "[file tail $file] $ending"
        incr failed
    }
}

# tally
dict for {name outcome} $outcomes {
    switch -- $outcome {
        passed {
            if {[dict exists $misses $name]} {
                puts "listed miss now passes: $name"
                incr failed
            } else {
                incr passed
            }
        }
        failed {
            if {[dict exists $misses $name]} {
                puts "listed miss: $name  [dict get $misses $name]"
                incr listed
            } else {
                puts "failed: $name"
                incr failed
            }
        }
        skipped {
            incr skipped
        }
    }
}
dict for {name reason} $misses {
    if {![dict exists $outcomes $name]} {
        puts "listed miss matches no test: $name"
        incr failed
    }
}

if {$skipped} {
    puts "skipped: $skipped"
}
puts "listed misses: $listed"
set ran [expr {[dict size $outcomes] - $skipped}]
if {$ran == 0} {
    puts "no tests ran"
}
puts "$passed passed, $failed failed"
exit [expr {$failed == 0 && $ran > 0 ? 0 : 1}]
