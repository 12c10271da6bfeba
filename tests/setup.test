# bin/setup: the packages asked for, a failing installer, the command's set-up

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases setup]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] habsize-setup-[pid]]
file delete -force $scratch

# exit code, output and apt-get calls of bin/setup on a list, with stand-ins
# first on PATH; flags: fail, stuck
proc setup {list missing flags args} {
    global root cases scratch env
    set state [file join $scratch state[incr ::states]]
    file mkdir $state [file join $state home]
    set channel [open [file join $state missing] w]
    puts -nonewline $channel [join $missing \n][expr {[llength $missing] ? "\n" : ""}]
    close $channel
    foreach flag $flags {
        close [open [file join $state $flag] w]
    }

    set saved {}
    foreach name {PATH HABSIZE_PACKAGES STANDIN_STATE HOME PDK_ROOT} {
        dict set saved $name [expr {[info exists env($name)] ? [list $env($name)] : {}}]
    }
    set env(PATH) [file join $cases standin]:$env(PATH)
    set env(HABSIZE_PACKAGES) [expr {[file pathtype $list] eq "absolute" ? $list : [file join $cases $list]}]
    set env(STANDIN_STATE) $state
    set env(HOME) [file join $state home]
    unset -nocomplain env(PDK_ROOT)
    set code 0
    try {
        if {[catch {exec sh [file join $root bin setup] {*}$args 2>@1} output options]} {
            lassign [dict get $options -errorcode] class pid status
            if {$class ne "CHILDSTATUS"} {
                return -options $options $output
            }
            set code $status
            regsub {\n?child process exited abnormally$} $output {} output
        }
    } finally {
        dict for {name value} $saved {
            if {[llength $value]} {
                set env($name) [lindex $value 0]
            } else {
                unset -nocomplain env($name)
            }
        }
    }
    set calls {}
    if {[file exists [file join $state calls]]} {
        set channel [open [file join $state calls] r]
        set calls [split [string trimright [read $channel] \n] \n]
        close $channel
    }
    set output [string map [list $cases CASES $state STATE $root ROOT] $output]
    return [list $code $output $calls]
}

set shown {sh -c {echo ran; command -v habsize; echo "PDK_ROOT=$PDK_ROOT"; test -d "$HOME/.xschem" && echo xschem}}

test setup-one-missing {only the package marked missing is asked for, then the command runs} -body {
    setup packages.txt gnuplot-nox {} {*}$shown
} -result {0 {setup: installing gnuplot-nox
ran
ROOT/bin/habsize
PDK_ROOT=/opt/pdk
xschem} {{apt-get update} {apt-get install -y --no-install-recommends gnuplot-nox}}}

test setup-none-missing {nothing missing: no apt-get call} -body {
    setup packages.txt {} {} sh -c {echo ran}
} -result {0 ran {}}

test setup-two-missing {two marked missing, in one install} -body {
    lindex [setup packages.txt {make tcl} {}] 2
} -result {{apt-get update} {apt-get install -y --no-install-recommends tcl make}}

test setup-installer-fails {a failing installer stops it before the command} -body {
    setup packages.txt gnuplot-nox fail sh -c {echo ran}
} -result {1 {setup: installing gnuplot-nox
E: Unable to locate package
setup: apt-get install failed; not installed: gnuplot-nox} {{apt-get update} {apt-get install -y --no-install-recommends gnuplot-nox}}}

test setup-installer-stuck {an installer that succeeds but installs nothing} -body {
    lrange [setup packages.txt gnuplot-nox stuck sh -c {echo ran}] 0 1
} -result {1 {setup: installing gnuplot-nox
setup: gnuplot-nox is still not installed after apt-get}}

test setup-command-code {the command's own exit code} -body {
    lindex [setup packages.txt {} {} sh -c {exit 3}] 0
} -result 3

test setup-list-garbled {two names on one line} -body {
    setup garbled.txt {} {} sh -c {echo ran}
} -result {1 {setup: CASES/garbled.txt:2: not a package name: make gnuplot-nox} {}}

test setup-list-option {a line that apt-get would read as an option} -body {
    setup option.txt {} {} sh -c {echo ran}
} -result {1 {setup: CASES/option.txt:2: not a package name: --purge} {}}

test setup-list-empty {a list of comments only} -body {
    setup empty.txt {} {} sh -c {echo ran}
} -result {1 {setup: CASES/empty.txt: no package named} {}}

test setup-list-missing {no list} -body {
    setup nothing.txt {} {} sh -c {echo ran}
} -result {1 {setup: CASES/nothing.txt: cannot read the package list} {}}

# the project's own list, as CI installs it
test setup-project-list {every package of packages.txt is a name, none asked for when installed} -body {
    setup [file join $root packages.txt] {} {} sh -c {echo ran}
} -result {0 ran {}}

file delete -force $scratch
cleanupTests
