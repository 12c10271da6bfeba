# a bench's post script in a habsize run: its figures, its log, a failure

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root habsize]
package require habsize::run
package require habsize::pool
set cases [file join $root tests cases post]

# name = value lines of a text, as a dict
proc printed {text} {
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $text] {
        dict set values $name $value
    }
    return $values
}

# the divider deck at tt in its own folders, through the pool, one at a time
proc divider {posts} {
    global root cases
    set jobs {}
    set folders {}
    foreach post $posts {
        set folder [file join [temporaryDirectory] post [incr ::runs]]
        file delete -force $folder
        set spec [dict create bench divider deck [file join $cases divider.spice] post $post \
            corner {name tt process tt vdd 1.2 temp 27} seed 1 mismatch 0 \
            cells [file join $cases cells.spice] title "post.test: divider"]
        lappend jobs [::habsize::run::job $root $folder $spec]
        lappend folders [file normalize $folder]
    }
    set status [catch {::habsize::pool::run $jobs 1 "post.test"} result]
    return [list $status $result $folders]
}

# the node_x bench by the command line: post.log holds exactly the post
# script's three figures, which are printed beside the deck's and are not in
# run.log
test post-node-x {habsize mc of node_x, figures of its post script and its log} -body {
    set output [exec [info nameofexecutable] [file join $root bin habsize] mc ppn10t \
        -runs 2 -seed 0 -sample 0 -corners tt -benches node_x -j 1]
    set shown [dict create]
    foreach {line name value} [regexp -all -inline -line {^tt sample 0 node_x\.(\S+) = (\S+)$} $output] {
        dict set shown $name $value
    }
    set folder [file join $root build runs mc tt_seed_1 node_x]
    set log [string trim [::habsize::run::slurp [file join $folder post.log]]]
    set post [printed $log]
    set deck [printed [::habsize::run::slurp [file join $folder run.log]]]
    list [regexp {^hsnm_vss = [0-9.]+\nhsnm_input = [0-9.]+\nhsnm_output = [0-9.]+$} $log] \
        [dict map {name value} $post {expr {[dict get $shown $name] == $value}}] \
        [lmap name [dict keys $post] {dict exists $deck $name}] \
        [expr {[dict get $post hsnm_vss] > 300 && [dict get $post hsnm_vss] < 700}]
} -result {1 {hsnm_vss 1 hsnm_input 1 hsnm_output 1} {0 0 0} 1}

# a post script that prints on both streams, with the run's supply
test post-streams {stdout and stderr of the post script go to post.log} -body {
    lassign [divider [list {echo "vdd_post = $SIGNOFF_VDD"; echo "a line on stderr" >&2}]] status result folders
    set folder [lindex $folders 0]
    list $status $result [string trim [::habsize::run::slurp [file join $folder post.log]]]
} -result {0 {{vmid 0.6 vdd_post 1.2}} {vdd_post = 1.2
a line on stderr}}

# node_x.tcl on a run without its curve files: the pool stops at the first
# run, names its folder, and the second run never starts
test post-fails {a failing post script stops the run with its folder named} -body {
    lassign [divider [list {tclsh habsize/node_x.tcl} {echo "vdd_post = $SIGNOFF_VDD"}]] status result folders
    lassign $folders first second
    set log [string map [list $first FOLDER] [string trim [::habsize::run::slurp [file join $first post.log]]]]
    list $status [string map [list $first FOLDER] $result] $log \
        [file exists [file join $first run.log]] [file exists [file join $second run.log]]
} -result {1 {FOLDER: run failed, exit code 2} {node_x.tcl: FOLDER/node_x_vss_q.txt: no such curve file} 1 0}

file delete -force [file join [temporaryDirectory] post]
cleanupTests
