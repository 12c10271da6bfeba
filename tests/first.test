# habsize first: hand equations, rounding at the limits, bad inputs

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root habsize]
package require habsize::first
source [file join $root habsize compare.tcl]
set cases [file join $root tests cases first]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] $message]
}

proc near {value expected {tolerance 1e-4}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# constants of one role: Vt, current and conductance at the given squares
proc role {vt isat_sq glin_sq {w 0.42} {l 0.35}} {
    set squares [expr {$w / $l}]
    dict create vt $vt isat [expr {$isat_sq * $squares}] glin [expr {$glin_sq * $squares}] w $w l $l
}

# round numbers for the hand calculations below
set model [dict create \
    pd [role 0.4 40e-6 160e-6] pg [role 0.4 40e-6 160e-6] \
    pu [role 0.4 20e-6 50e-6] px [role 0.4 20e-6 50e-6 0.84] \
    ra [role 0.6 20e-6 80e-6 0.42 0.15] rd [role 0.6 20e-6 80e-6 0.42 0.15]]
set even {wpd 0.42 lpd 0.35 wpu 0.42 lpu 0.35 wpx 0.84 lpx 0.35 wpg 0.42 lpg 0.35 wra 0.42 lra 0.15 wrd 0.42 lrd 0.15}

# device laws
test first-saturated-full {full drive gives the measured current per square} -body {
    near [::habsize::first::saturated $model pd 1.2 2.4 1.2] 96e-6
} -result 1

test first-saturated-off {no current below Vt} -body {
    ::habsize::first::saturated $model pd 0.39 1.2 1.2
} -result 0.0

test first-linear-small {conductance at small Vds} -body {
    near [::habsize::first::linear $model pd 1e-4 1.0 1.2] 160e-10 1e-3
} -result 1

# VM: PD (3.2 squares) four times the series pull-up (0.8) gives 2 (VM - 0.4) = 1.2 - 0.4 - VM
test first-vm-hand {switching point against a hand calculation} -body {
    set sizes [dict replace $even wpd 1.12]
    set model2 [dict replace $model pu [role 0.4 40e-6 50e-6]]
    near [::habsize::first::vm $model2 $sizes 1.2] [expr {1.6 / 3}]
} -result 1

test first-vm-stronger-pd {a stronger PD lowers VM, and a stronger pull-up raises it} -body {
    set low [::habsize::first::vm $model [dict replace $even wpd 0.84] 1.2]
    set high [::habsize::first::vm $model [dict replace $even wpu 0.84] 1.2]
    set mid [::habsize::first::vm $model $even 1.2]
    list [expr {$low < $mid}] [expr {$high > $mid}]
} -result {1 1}

# v0: 4v(1 - v/1.6) = (1 - v/0.8)^2
test first-v0-hand {half-select level against a hand calculation} -body {
    near [::habsize::first::v0 $model $even 1.2] 0.172428368
} -result 1

test first-v0-sides {a stronger PG raises the '0' node, a stronger PD lowers it} -body {
    set mid [::habsize::first::v0 $model $even 1.2]
    list [expr {[::habsize::first::v0 $model [dict replace $even wpg 0.84] 1.2] > $mid}] \
        [expr {[::habsize::first::v0 $model [dict replace $even wpd 0.84] 1.2] < $mid}]
} -result {1 1}

# v1: PG 1.2 squares at 160 uS against 16 uA, 7.5 v^2 - 12 v + 1 = 0
test first-v1-hand {write level against a hand calculation} -body {
    near [::habsize::first::v1 $model $even 1.2] 0.088194783
} -result 1

test first-v1-sides {a stronger pull-up raises the '1' node, a stronger PG lowers it} -body {
    set mid [::habsize::first::v1 $model $even 1.2]
    list [expr {[::habsize::first::v1 $model [dict replace $even wpu 0.84 wpx 1.68] 1.2] > $mid}] \
        [expr {[::habsize::first::v1 $model [dict replace $even wpg 0.84] 1.2] < $mid}]
} -result {1 1}

test first-v1-no-write {a PG that cannot pull the '1' node down} -body {
    failure {::habsize::first::v1 [dict replace $model pg [role 0.4 40e-6 10e-6]] [dict replace $even wpu 4.2 wpx 8.4] 1.2}
} -result {{HABSIZE FIRST} {no write level between 0.000 and 0.800 V}}

# ratios give back their target node level
test first-cell-ratio-inverse {PD at the least cell ratio puts the '0' node on the target} -body {
    set ratio [::habsize::first::cell_ratio $model 1.2 0.3]
    set sizes [dict replace $even wpd [expr {0.42 * $ratio}]]
    near [::habsize::first::v0 $model $sizes 1.2] 0.3
} -result 1

test first-pullup-ratio-inverse {PG at the greatest pull-up ratio puts the '1' node on the target} -body {
    set ratio [::habsize::first::pullup_ratio $model 1.2 0.3]
    set sizes [dict replace $even wpg [expr {[::habsize::first::series $even] / $ratio * 0.35}]]
    near [::habsize::first::v1 $model $sizes 1.2] 0.3
} -result 1

# read: RA and RD alike, 6.111 v^2 - 7.333 v + 1 = 0, I = 224 uS v (1 - v/1.2)
test first-read-hand {read current against a hand calculation} -body {
    lassign [::habsize::first::read_current $model $even 1.2] current midpoint
    list [near $current 30.5454545e-6] [near $midpoint 0.156870632]
} -result {1 1}

test first-read-wider {twice the read stack width, twice the current} -body {
    lassign [::habsize::first::read_current $model $even 1.2] narrow
    lassign [::habsize::first::read_current $model [dict replace $even wra 0.84 wrd 0.84] 1.2] wide
    near [expr {$wide / $narrow}] 2.0
} -result 1

test first-tread-hand {read delay is the RBL load times the swing over the current} -body {
    set figures [::habsize::first::figures ppn10t $model $even 1.2]
    set design [::habsize::first::cell ppn10t]
    set load [expr {[dict get $design rbl_cells] * [dict get $design c_cell] + [dict get $design c_route]}]
    near [dict get $figures tread] [expr {$load * 0.05 / 30.5454545e-6}]
} -result 1

# sizing on the model
test first-solve-least {loose ratios leave every W at 0.42 and PX at twice PU} -body {
    lassign [::habsize::first::solve ppn10t $model $even 1.2] sizes notes
    list $sizes [dict get $notes wpg]
} -match glob -result {{wpd 0.42 lpd 0.35 wpu 0.42 lpu 0.35 wpx 0.84 lpx 0.35 wpg 0.42 lpg 0.35 wra 0.42 lra 0.15 wrd 0.42 lrd 0.15} {pull-up ratio needs * um, raised to 0.42 um, where the kit has no model}}

test first-solve-weak-pg {a weak PG is widened, on the grid} -body {
    set weak [dict replace $model pg [role 0.4 40e-6 16e-6]]
    lassign [::habsize::first::solve ppn10t $weak $even 1.2] sizes notes solved
    set wpg [dict get $sizes wpg]
    set need [dict get $solved need_pg]
    list [expr {$wpg >= $need && $wpg - $need < 0.005}] [expr {abs($wpg / 0.005 - round($wpg / 0.005)) < 1e-6}] [expr {$wpg > 0.42}]
} -result {1 1 1}

test first-solve-no-margin {a switching point below the margin} -body {
    set low [dict replace $model pd [role 0.05 0.15 0.6]]
    failure {::habsize::first::solve ppn10t $low $even 1.2}
} -match glob -result {{HABSIZE FIRST} {switching point * mV leaves no room for the margin}}

test first-solve-weak-inversion {a supply just within and just past 100 mV above a Vt} -body {
    list [failure {::habsize::first::solve ppn10t $model $even 0.699}] \
        [string match "*hand equations do not hold*" [failure {::habsize::first::solve ppn10t $model $even 0.701}]]
} -result {{{HABSIZE FIRST} {VDD 0.699 V is within 100 mV of Vt of RA (600.0 mV), where the hand equations do not hold}} 0}

# rounding at the limits
test first-snap-just-under {nfet_01v8_lvt W that rounds just under 0.42 is raised, not written} -body {
    list [::habsize::sizes::snap ppn10t wpg 0.4149] [::habsize::sizes::snap ppn10t wpd 0.412]
} -result {{0.42 {raised to 0.42 um, where the kit has no model}} {0.42 {raised to 0.42 um, where the kit has no model}}}

test first-snap-just-over {just past a grid point goes to the next} -body {
    list [::habsize::sizes::snap ppn10t wpg 0.4151] [::habsize::sizes::snap ppn10t wpg 0.4201] \
        [::habsize::sizes::snap ppn10t wpg 0.425]
} -result {{0.42 {}} {0.425 {}} {0.425 {}}}

test first-snap-lengths {lengths raised to their limits} -body {
    list [lindex [::habsize::sizes::snap ppn10t lpg 0.3449] 0] [lindex [::habsize::sizes::snap ppn10t lra 0.1449] 0] \
        [lindex [::habsize::sizes::snap ppn10t wpu 0.3] 0]
} -result {0.35 0.15 0.42}

test first-smallest-order {the greater of two matching limits, in either order of the rules} -body {
    set saved $::habsize::sizes::limits
    set found {}
    foreach order [list $saved [lreverse $saved]] {
        set ::habsize::sizes::limits $order
        lappend found [lindex [::habsize::sizes::smallest ppn10t lpg] 0] [lindex [::habsize::sizes::smallest ppn10t lra] 0]
    }
    set ::habsize::sizes::limits $saved
    set found
} -result {0.35 0.15 0.35 0.15}

test first-snap-garbled {a size that is not a number} -body {
    failure {::habsize::sizes::snap ppn10t wpg abc}
} -result {{HABSIZE SIZES} {wpg: abc is not a size in um}}

# atomic size file
proc scratch {} {
    set folder [file join $::root build tests first-[pid]-[incr ::scratches]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

test first-write-under-limit {a W under 0.42 is not written, and the old file stays} -body {
    set folder [scratch]
    set file [file join $folder ppn10t.param]
    file copy [file join $root sizes ppn10t.param] $file
    set before [::habsize::compare::slurp $file]
    set result [failure {::habsize::sizes::write $file ppn10t [dict replace $even wpg 0.415] header}]
    list $result [expr {[::habsize::compare::slurp $file] eq $before}] [glob -nocomplain -tails -directory $folder .*param*]
} -cleanup {
    file delete -force $folder
} -match glob -result {{{HABSIZE SIZES} {*ppn10t.param:5: wpg 0.415 um is below 0.42 um, where the kit has no model}} 1 {}}

test first-write-round-trip {written sizes read back as given} -body {
    set folder [scratch]
    set file [file join $folder ppn10t.param]
    ::habsize::sizes::write $file ppn10t [dict replace $even wpg 0.425] "two\nlines"
    list [::habsize::sizes::read $file] [lrange [split [::habsize::compare::slurp $file] \n] 0 1]
} -cleanup {
    file delete -force $folder
} -result {{wpd 0.42 lpd 0.35 wpu 0.42 lpu 0.35 wpx 0.84 lpx 0.35 wpg 0.425 lpg 0.35 wra 0.42 lra 0.15 wrd 0.42 lrd 0.15} {{* two} {* lines}}}

# device run logs
test first-parse {four figures a role} -body {
    set constants [dict get [::habsize::first::parse "vt_pd = 483.5\nisat_pd = 46.55\nglin_pd = 165.6\nioff_pd = 0.2388\n" pd run] pd]
    dict map {name value} $constants {format %.4g $value}
} -result {vt 0.4835 isat 4.655e-05 glin 0.0001656 ioff 2.388e-13}

test first-parse-missing {a figure missing} -body {
    failure {::habsize::first::parse "vt_pd = 483.5\nisat_pd = 46.55\nioff_pd = 0.2388\n" pd run}
} -result {{HABSIZE FIRST} {run: no single glin_pd in the run's log}}

test first-parse-no-ioff {the off current missing} -body {
    failure {::habsize::first::parse "vt_pd = 483.5\nisat_pd = 46.55\nglin_pd = 165.6\n" pd run}
} -result {{HABSIZE FIRST} {run: no single ioff_pd in the run's log}}

test first-parse-twice {a figure printed twice} -body {
    failure {::habsize::first::parse "vt_pd = 483.5\nvt_pd = 483.5\nisat_pd = 46.55\nglin_pd = 165.6\nioff_pd = 0.2388\n" pd run}
} -result {{HABSIZE FIRST} {run: no single vt_pd in the run's log}}

test first-parse-failed {a measure that failed} -body {
    failure {::habsize::first::parse "vt_pd = failed\nisat_pd = 46.55\nglin_pd = 165.6\nioff_pd = 0.2388\n" pd run}
} -result {{HABSIZE FIRST} {run: vt_pd = failed is not a positive number}}

test first-parse-negative {a negative current} -body {
    failure {::habsize::first::parse "vt_pd = 483.5\nisat_pd = -46.55\nglin_pd = 165.6\nioff_pd = 0.2388\n" pd run}
} -result {{HABSIZE FIRST} {run: isat_pd = -46.55 is not a positive number}}

test first-parse-ioff-zero {an off current of zero} -body {
    failure {::habsize::first::parse "vt_pd = 483.5\nisat_pd = 46.55\nglin_pd = 165.6\nioff_pd = 0\n" pd run}
} -result {{HABSIZE FIRST} {run: ioff_pd = 0 is not a positive number}}

# the command on a copy of the project
proc project {} {
    global root
    set folder [scratch]
    foreach part {bin habsize benches sizes} {
        file copy [file join $root $part] [file join $folder $part]
    }
    return $folder
}

# every file below a folder, name -> contents
proc snapshot {folder} {
    set files [dict create]
    set pending [list $folder]
    while {$pending ne {}} {
        set pending [lassign $pending current]
        foreach path [glob -nocomplain -directory $current * .*] {
            if {[file tail $path] in {. ..}} {
                continue
            }
            if {[file isdirectory $path]} {
                lappend pending $path
                dict set files $path {}
            } else {
                dict set files $path [::habsize::compare::slurp $path]
            }
        }
    }
    return $files
}

# exit status and output, with PATH and PDK_ROOT as given
proc habsize {folder path pdk args} {
    global env
    set saved [array get env]
    set env(PATH) $path
    unset -nocomplain env(PDK_ROOT)
    if {$pdk ne {}} {
        set env(PDK_ROOT) $pdk
    }
    try {
        set channel [open |[list [info nameofexecutable] [file join $folder bin habsize] {*}$args 2>@1] r]
        set output [string trimright [read $channel]]
        set status [catch {close $channel} message options]
        if {$status} {
            set status [lindex [dict get $options -errorcode] end]
        }
    } finally {
        array unset env *
        array set env $saved
    }
    return [list $status [string map [list $folder/ {}] $output]]
}

# a bad input writes nothing
proc untouched {arguments {path {}} {pdk /opt/pdk}} {
    global cases env
    if {$path eq {}} {
        set path [file join $cases fail]:$env(PATH)
    }
    set folder [project]
    set before [snapshot $folder]
    set result [habsize $folder $path $pdk {*}$arguments]
    set same [expr {[snapshot $folder] eq $before}]
    file delete -force $folder
    return [list {*}$result $same]
}

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

test first-cli-unknown-command {unknown command} -body {
    untouched {size ppn10t -vdd 1.2}
} -result {1 {habsize: unknown command size; commands: first, sweep, mc, pick, sheet} 1}

test first-cli-no-command {no command} -body {
    untouched {}
} -result {1 {usage: habsize COMMAND CELL ?options?; commands: first, sweep, mc, pick, sheet} 1}

test first-cli-unknown-cell {unknown cell, known cells named} -body {
    untouched {first ppn12t -vdd 1.2}
} -result {1 {habsize first: unknown cell ppn12t; known cells: ppn10t} 1}

test first-cli-cell-6t {the 6T cell has no hand equations yet} -body {
    untouched {first sram6t -vdd 1.2}
} -result {1 {habsize first: cell sram6t has no hand equations yet; first knows ppn10t} 1}

test first-cli-vdd-garbled {supplies that are not numbers} -body {
    lmap text {abc 1.2V {} 1.2.3 -1.2 0x1 1e0} {lindex [untouched [list first ppn10t -vdd $text]] 1}
} -result {{habsize first: -vdd abc is not a supply in V} {habsize first: -vdd 1.2V is not a supply in V} {habsize first: -vdd  is not a supply in V} {habsize first: -vdd 1.2.3 is not a supply in V} {habsize first: -vdd -1.2 is not a supply in V} {habsize first: -vdd 0x1 is not a supply in V} {habsize first: -vdd 1e0 is not a supply in V}}

test first-cli-vdd-above {just above 1.2 V} -body {
    untouched {first ppn10t -vdd 1.201}
} -result {1 {habsize first: -vdd 1.201 V is outside the supplies that the specification allows, 0.6 to 1.2 V} 1}

test first-cli-vdd-below {just below 0.6 V} -body {
    untouched {first ppn10t -vdd 0.599}
} -result {1 {habsize first: -vdd 0.599 V is outside the supplies that the specification allows, 0.6 to 1.2 V} 1}

test first-cli-options {unknown option, missing value, extra word} -body {
    lmap arguments {{first ppn10t -v 1.2} {first ppn10t -vdd} {first ppn10t -vdd 1.2 more}} {lindex [untouched $arguments] 1}
} -result {{habsize first: Illegal option "-v"; usage: habsize first CELL ?-vdd V?} {habsize first: Option "vdd" requires an argument; usage: habsize first CELL ?-vdd V?} {habsize first: unexpected more; usage: habsize first CELL ?-vdd V?}}

test first-cli-no-ngspice {ngspice not on PATH} -body {
    set empty [scratch]
    set result [untouched {first ppn10t -vdd 1.2} $empty]
    file delete -force $empty
    set result
} -result {1 {habsize first: ngspice is not on PATH} 1}

test first-cli-no-pdk {PDK_ROOT unset, or not a kit} -body {
    list [untouched {first ppn10t -vdd 1.2} {} {}] [lindex [untouched {first ppn10t -vdd 1.2} {} /nonexistent] 1]
} -result {{1 {habsize first: PDK_ROOT is not set} 1} {habsize first: /nonexistent/sky130A/libs.tech/combined/sky130.lib.spice: no kit library; is PDK_ROOT right?}}

# a failing run keeps the old files; build/ holds its run folders
proc failed_run {fake arguments} {
    global cases env pdk
    set folder [project]
    set old [::habsize::compare::slurp [file join $folder sizes ppn10t.param]]
    set result [habsize $folder [file join $cases $fake]:$env(PATH) $pdk {*}$arguments]
    set kept [expr {[::habsize::compare::slurp [file join $folder sizes ppn10t.param]] eq $old}]
    set left [glob -nocomplain -tails -directory [file join $folder sizes] * .*]
    set record [file exists [file join $folder runs]]
    file delete -force $folder
    return [list {*}$result $kept [lsort $left] $record]
}

test first-cli-run-fails {ngspice exits non-zero: sizes kept, no record} -body {
    failed_run fail {first ppn10t -vdd 1.2}
} -result {1 {habsize first: device run failed in build/runs/first/ppn10t/pass1/nfet_01v8_lvt} 1 {. .. ppn10t.param} 0}

test first-cli-run-garbled {ngspice log without the figures: sizes kept, no record} -body {
    failed_run garbled {first ppn10t -vdd 1.2}
} -result {1 {habsize first: build/runs/first/ppn10t/pass1/nfet_01v8_lvt: no single vt_pd in the run's log} 1 {. .. ppn10t.param} 0}

test first-cli-vdd-ends {0.6 and 1.2 V are taken, and reach the device runs} -body {
    lmap text {0.6 1.2 1.20} {lindex [failed_run fail [list first ppn10t -vdd $text]] 1}
} -result {{habsize first: device run failed in build/runs/first/ppn10t/pass1/nfet_01v8_lvt} {habsize first: device run failed in build/runs/first/ppn10t/pass1/nfet_01v8_lvt} {habsize first: device run failed in build/runs/first/ppn10t/pass1/nfet_01v8_lvt}}

cleanupTests
