# rotated square against noise sources, and forced against open-loop curves,
# on the schematic at five corners; runs signoff sim, so it needs the built benches

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root habsize compare.tcl]
cd $root

set corners {tt ss ff sf fs}
set samples 10
# agreement of the two methods, mV
set limit 10.0
# largest difference of the two benches' curves, V
set curve_limit 1e-4
set out build/methods

proc simulate {name args} {
    global corners out
    file mkdir $out
    set log [file join $out $name.out]
    set command [list signoff sim signoff/ppn10t.toml {*}$args --corner [join $corners ,] \
        --schematic --out [file join $out $name]]
    if {[auto_execok signoff] eq {}} {
        error "signoff is not on PATH"
    }

    # sim exits 1 where a row is unmet, so its last line tells a finished run
    catch {exec {*}$command > $log 2>@1}
    set channel [open $log r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    if {![string match "Not a sign-off.*" [lindex $lines end]]} {
        error "signoff sim did not finish, see $log"
    }
}

# nominal runs of both benches, then the mismatch samples of snm_open
simulate nominal snm snm_open --samples 0
simulate samples snm_open --samples $samples

proc printed {run} {
    ::habsize::compare::printed [file join $::out {*}$run command.log]
}

# one row's cases at one corner: the nominal run and each sample
proc cases {corner} {
    set runs [list nominal [list nominal spec snm_open $corner]]
    for {set sample 1} {$sample <= $::samples} {incr sample} {
        lappend runs "sample $sample" [list samples spec snm_open ${corner}_sample_$sample]
    }
    return $runs
}

# both figures of a set of runs, in short
proc summary {values} {
    set numbers {}
    set reasons [dict create]
    foreach value $values {
        if {[lindex $value 0] eq "failed"} {
            dict incr reasons [lindex $value 1]
        } else {
            lappend numbers $value
        }
    }
    set parts {}
    if {$numbers ne {}} {
        lappend parts "[tcl::mathfunc::min {*}$numbers] to [tcl::mathfunc::max {*}$numbers] mV"
    }
    dict for {reason count} $reasons {
        lappend parts "failed in $count ($reason)"
    }
    return [join $parts ", "]
}

# runs outside the limit, with both figures; prints the corner's summary
proc disagreements {row corner} {
    set outside {}
    set squares {}
    set noises {}
    set gaps {}
    set marked 0
    foreach {name run} [cases $corner] {
        set file [file join $::out {*}$run command.log]
        set figures [printed $run]
        set square [::habsize::compare::figure $figures $row $file]
        set noise [::habsize::compare::figure $figures ${row}_noise $file]
        if {[dict exists $figures ${row}_at_rail] && [dict get $figures ${row}_at_rail] == 1} {
            incr marked
        }
        if {[::habsize::compare::agree $square $noise $::limit]} {
            lappend gaps [expr {abs($square - $noise)}]
        } else {
            lappend outside $name
            lappend squares $square
            lappend noises $noise
        }
    }
    set count [expr {$::samples + 1}]
    if {$gaps ne {}} {
        puts [format "%s at %s: %d of %d runs within %.0f mV, largest gap %.2f mV" \
            $row $corner [llength $gaps] $count $::limit [tcl::mathfunc::max {*}$gaps]]
    } else {
        puts [format "%s at %s: none of %d runs within %.0f mV" $row $corner $count $::limit]
    }
    if {$row eq "wsnm"} {
        puts "wsnm at $corner: square on the rail line in $marked of $count runs"
    }
    if {$outside eq {}} {
        return {}
    }
    return [list "[llength $outside] of $count runs outside" \
        "square [summary $squares]" "noise [summary $noises]" "$marked on the rail line"]
}

foreach corner $corners {
    foreach row {hsnm rsnm wsnm} {
        test snm-methods-$row-$corner "$row by both methods at $corner" -body {
            disagreements $row $corner
        } -result {}
    }
}

# forced-node curves of snm against open-loop curves of snm_open, nominal devices
foreach corner $corners {
    test snm-methods-curves-$corner "the two benches' curves at $corner" -body {
        set largest 0.0
        foreach mode {hold read write} {
            foreach forced {q qb} {
                lassign [::habsize::compare::curve_gap \
                    [file join $out nominal spec snm $corner snm_${mode}_1v2_$forced.txt] \
                    [file join $out nominal spec snm_open $corner open_${mode}_$forced.txt]] gap
                set largest [expr {max($largest, $gap)}]
            }
        }
        puts [format "curves at %s: largest difference %.2f uV over hold, read and write" \
            $corner [expr {1e6 * $largest}]]
        expr {$largest <= $curve_limit}
    } -result 1
}

cleanupTests
