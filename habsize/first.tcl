# habsize first: hand sizing of cell ratio, pull-up ratio and read current
#
# One ngspice run per device type at tt and 27 C gives Vt, the saturation
# current and the linear conductance of each device at the cell's sizes. The
# hand equations of doc/sizing.md then give the least widths, which are snapped
# to the grid and the limits. A new width changes the per-square constants a
# little, so the runs are repeated at the new sizes until the widths repeat.

package require Tcl 8.6
package require cmdline
package require habsize::sizes

namespace eval ::habsize::first {
    variable cells [dict create]
    variable passes 4
    variable corner tt
    variable temperature 27

    # PPN10T design choices
    dict set cells ppn10t types {nfet_01v8_lvt {pd pg} pfet_01v8_lvt {pu px} nfet_01v8 {ra rd}}
    dict set cells ppn10t supply {0.6 1.2}         ;# V, the specification's supplies
    dict set cells ppn10t margin 0.150             ;# V below VM, the SNM limit
    dict set cells ppn10t tread_target 0.5e-9      ;# half of the read_delay row
    dict set cells ppn10t rbl_swing 0.050          ;# V, the read delay's swing
    dict set cells ppn10t rbl_cells 18             ;# 16 cells and two dummy rows
    dict set cells ppn10t c_cell 0.864e-15         ;# crbl, run f2 of runs/first.md
    dict set cells ppn10t c_route 2.8e-15          ;# 20 um of met2 to the sense stage
    dict set cells ppn10t px_ratio 2.0             ;# node X, run p1 of runs/px_gate.md
}

proc ::habsize::first::fail {message} {
    return -code error -level 1 -errorcode {HABSIZE FIRST} $message
}

proc ::habsize::first::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        set known [join [dict keys $cells] {, }]
        if {$name in [dict keys $::habsize::sizes::devices]} {
            fail "cell $name has no hand equations yet; first knows $known"
        }
        fail "unknown cell $name; known cells: $known"
    }
    return [dict get $cells $name]
}

# -vdd, a plain decimal within the specification's supplies
proc ::habsize::first::supply {text range} {
    if {![regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $text] || [scan $text %f value] != 1} {
        fail "-vdd $text is not a supply in V"
    }
    lassign $range low high
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        fail "-vdd $text V is outside the supplies that the specification allows, $low to $high V"
    }
    return $value
}

# ----- device constants

# run deck: title, models, temperature, supply, sizes, then the bench deck
proc ::habsize::first::deck {root cell type sizes vdd temperature} {
    variable corner
    global env
    set file [file join $root benches ${cell}_$type.spice]
    if {[catch {open $file r} channel]} {
        fail "$file: cannot read"
    }
    set text [read $channel]
    close $channel
    set lines [lrange [split $text \n] 1 end]
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set header [list "* habsize first: $type of $cell, $corner, $temperature C, [file tail $file]" \
        ".lib \"$library\" $corner" ".temp $temperature" ".param vdd=$vdd"]
    dict for {name value} $sizes {
        lappend header ".param $name=$value"
    }
    return [join [concat $header $lines] \n]
}

# figures of one device run: role -> {vt isat glin ioff} in V, A, S, A
proc ::habsize::first::parse {log roles where} {
    set constants [dict create]
    foreach role $roles {
        foreach {name scale} {vt 1e-3 isat 1e-6 glin 1e-6 ioff 1e-12} {
            set found [regexp -all -inline -line "^${name}_$role = (\\S+)\\s*\$" $log]
            if {[llength $found] != 2} {
                fail "$where: no single ${name}_$role in the run's log"
            }
            set value [lindex $found 1]
            if {![string is double -strict $value] || $value <= 0} {
                fail "$where: ${name}_$role = $value is not a positive number"
            }
            dict set constants $role $name [expr {$value * $scale}]
        }
    }
    return $constants
}

# one run a device type, all at once; role -> {vt isat glin ioff w l}
proc ::habsize::first::constants {root cell sizes vdd folder {temperature {}}} {
    if {$temperature eq {}} {
        set temperature $::habsize::first::temperature
    }
    set types [dict get [cell $cell] types]
    file delete -force $folder
    set runs {}
    dict for {type roles} $types {
        set where [file join $folder $type]
        file mkdir $where
        set channel [open [file join $where deck.spice] w]
        puts $channel [deck $root $cell $type $sizes $vdd $temperature]
        close $channel
        set pipe [open |[list ngspice -b -o [file join $where run.log] \
            [file join $where deck.spice] < /dev/null 2>@1] r]
        lappend runs $type $where $pipe
    }

    set failed {}
    foreach {type where pipe} $runs {
        read $pipe
        if {[catch {close $pipe}]} {
            lappend failed $where
        }
    }
    if {$failed ne {}} {
        fail "device run failed in [lindex $failed 0]"
    }

    set constants [dict create]
    foreach {type where pipe} $runs {
        set channel [open [file join $where run.log] r]
        set log [read $channel]
        close $channel
        if {[regexp -line {^(Error|.*[Ee]rror:).*$} $log line]} {
            fail "device run failed in $where: $line"
        }
        set roles [dict get $types $type]
        dict for {role values} [parse $log $roles $where] {
            dict set values w [dict get $sizes w$role]
            dict set values l [dict get $sizes l$role]
            dict set constants $role $values
        }
    }
    return $constants
}

# ----- device laws

proc ::habsize::first::squares {constants role} {
    expr {[dict get $constants $role w] / [dict get $constants $role l]}
}

# saturation: the measured current scaled by the square of the overdrive
proc ::habsize::first::saturated {constants role vgs squares vdd} {
    dict with constants $role {}
    if {$vgs <= $vt} {
        return 0.0
    }
    set unit [expr {$isat / [squares $constants $role]}]
    expr {$unit * $squares * pow(($vgs - $vt) / ($vdd - $vt), 2)}
}

# linear region at full gate drive, from the measured conductance
proc ::habsize::first::linear {constants role vds squares vdd} {
    dict with constants $role {}
    set vds [expr {min(max($vds, 0.0), $vdd - $vt)}]
    set unit [expr {$glin / [squares $constants $role]}]
    expr {$unit * $squares * $vds * (1.0 - $vds / (2.0 * ($vdd - $vt)))}
}

proc ::habsize::first::bisect {function low high what} {
    set flow [{*}$function $low]
    set fhigh [{*}$function $high]
    if {($flow > 0) == ($fhigh > 0)} {
        fail [format "no %s between %.3f and %.3f V" $what $low $high]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {([{*}$function $middle] > 0) == ($flow > 0)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# ----- hand equations

# PU and PX in series, as one device of PU's constants
proc ::habsize::first::series {sizes} {
    dict with sizes {}
    expr {1.0 / ($lpu / $wpu + $lpx / $wpx)}
}

# switching point: PD against the series pull-up, both saturated
proc ::habsize::first::vm {constants sizes vdd} {
    set vtn [dict get $constants pd vt]
    set vtp [dict get $constants pu vt]
    set ipd [expr {[dict get $constants pd isat] / [squares $constants pd]}]
    set ipu [expr {[dict get $constants pu isat] / [squares $constants pu]}]
    set ratio [expr {sqrt($ipd * [dict get $sizes wpd] / [dict get $sizes lpd] / ($ipu * [series $sizes]))}]
    set a [expr {$vdd - $vtn}]
    set b [expr {$vdd - $vtp}]
    set vm [expr {($ratio * $vtn / $a + 1.0) / ($ratio / $a + 1.0 / $b)}]
    if {$vm <= $vtn || $vm >= $vdd - $vtp} {
        fail "no switching point between Vtn and VDD - |Vtp|"
    }
    return $vm
}

# node between a saturated device above, gate at VDD, and a linear one below
proc ::habsize::first::midpoint {constants upper supper lower slower vdd what} {
    set balance [list apply {{constants vdd upper supper lower slower v} {
        expr {[::habsize::first::linear $constants $lower $v $slower $vdd]
            - [::habsize::first::saturated $constants $upper [expr {$vdd - $v}] $supper $vdd]}
    }} $constants $vdd $upper $supper $lower $slower]
    bisect $balance 0.0 [expr {$vdd - [dict get $constants $upper vt]}] $what
}

# half-selected '0' node: PG saturated from WBL against PD linear
proc ::habsize::first::v0 {constants sizes vdd} {
    dict with sizes {}
    midpoint $constants pg [expr {$wpg / $lpg}] pd [expr {$wpd / $lpd}] $vdd "half-select level"
}

# written '1' node: PG linear into WBL against the saturated series pull-up
proc ::habsize::first::v1 {constants sizes vdd} {
    dict with sizes {}
    set pullup [saturated $constants pu $vdd [series $sizes] $vdd]
    set balance [list apply {{constants vdd spg pullup v} {
        expr {[::habsize::first::linear $constants pg $v $spg $vdd] - $pullup}
    }} $constants $vdd [expr {$wpg / $lpg}] $pullup]
    bisect $balance 0.0 [expr {$vdd - [dict get $constants pg vt]}] "write level"
}

# least (W/L)PD / (W/L)PG for a '0' node at target
proc ::habsize::first::cell_ratio {constants vdd target} {
    expr {[saturated $constants pg [expr {$vdd - $target}] 1.0 $vdd]
        / [linear $constants pd $target 1.0 $vdd]}
}

# greatest series (W/L) of PU and PX over (W/L)PG for a '1' node at target
proc ::habsize::first::pullup_ratio {constants vdd target} {
    expr {[linear $constants pg $target 1.0 $vdd] / [saturated $constants pu $vdd 1.0 $vdd]}
}

# read of '0': RA saturated with its source on RM, over RD linear
proc ::habsize::first::read_current {constants sizes vdd} {
    dict with sizes {}
    set vrm [midpoint $constants ra [expr {$wra / $lra}] rd [expr {$wrd / $lrd}] $vdd "read stack midpoint"]
    return [list [linear $constants rd $vrm [expr {$wrd / $lrd}] $vdd] $vrm]
}

proc ::habsize::first::rbl_load {design} {
    dict with design {}
    expr {$rbl_cells * $c_cell + $c_route}
}

# ----- sizing

# the laws hold in strong inversion only
proc ::habsize::first::strong {constants vdd} {
    dict for {role values} $constants {
        set vt [dict get $values vt]
        if {$vdd < $vt + 0.1} {
            fail [format "VDD %.3f V is within 100 mV of Vt of %s (%.1f mV), where the hand equations do not hold" \
                $vdd [string toupper $role] [expr {1e3 * $vt}]]
        }
    }
}

# least widths for constants measured at sizes; returns sizes and notes
proc ::habsize::first::solve {cell constants sizes vdd} {
    set design [cell $cell]
    strong $constants $vdd
    set margin [dict get $design margin]
    set notes [dict create]
    set new $sizes

    # lengths at their least, pull-up at its weakest
    foreach name {lpd lpu lpx lpg lra lrd wpu} {
        lassign [::habsize::sizes::smallest $cell $name] limit reason
        dict set new $name $limit
        dict set notes $name "least allowed, $reason"
    }
    dict set new wpx [lindex [::habsize::sizes::snap $cell wpx \
        [expr {[dict get $design px_ratio] * [dict get $new wpu]}]] 0]
    dict set notes wpx "[dict get $design px_ratio] times wpu, for node X"

    # PG and PD, through VM
    for {set round 0} {$round < 10} {incr round} {
        set vm [vm $constants $new $vdd]
        set target [expr {$vm - $margin}]
        if {$target <= 0} {
            fail "switching point [format %.1f [expr {1e3 * $vm}]] mV leaves no room for the margin"
        }
        set pr [pullup_ratio $constants $vdd $target]
        set need_pg [expr {[series $new] / $pr * [dict get $new lpg]}]
        lassign [::habsize::sizes::snap $cell wpg $need_pg] wpg why_pg
        set cr [cell_ratio $constants $vdd $target]
        set need_pd [expr {$cr * $wpg / [dict get $new lpg] * [dict get $new lpd]}]
        lassign [::habsize::sizes::snap $cell wpd $need_pd] wpd why_pd
        if {$wpg == [dict get $new wpg] && $wpd == [dict get $new wpd]} {
            break
        }
        dict set new wpg $wpg
        dict set new wpd $wpd
    }
    if {$round == 10} {
        fail "PG and PD widths did not settle in 10 rounds"
    }
    dict set notes wpg [expr {$why_pg eq {} ? "pull-up ratio, needs [format %.3f $need_pg] um" \
        : "pull-up ratio needs [format %.3f $need_pg] um, $why_pg"}]
    dict set notes wpd [expr {$why_pd eq {} ? "cell ratio, needs [format %.3f $need_pd] um" \
        : "cell ratio needs [format %.3f $need_pd] um, $why_pd"}]

    # read stack, both devices alike
    lassign [read_current $constants $sizes $vdd] iread
    set wanted [expr {[rbl_load $design] * [dict get $design rbl_swing] / [dict get $design tread_target]}]
    set need_read [expr {[dict get $sizes wra] * $wanted / $iread}]
    lassign [::habsize::sizes::snap $cell wra $need_read] wread why_read
    dict set new wra $wread
    dict set new wrd $wread
    foreach name {wra wrd} {
        dict set notes $name [expr {$why_read eq {} ? "read current, needs [format %.3f $need_read] um" \
            : "read current needs [format %.3f $need_read] um, $why_read"}]
    }
    return [list $new $notes [dict create vm $vm target $target pr_max $pr cr_min $cr \
        need_pg $need_pg need_pd $need_pd need_read $need_read iread_wanted $wanted]]
}

# hand figures at given sizes
proc ::habsize::first::figures {cell constants sizes vdd} {
    set design [cell $cell]
    strong $constants $vdd
    dict with sizes {}
    lassign [read_current $constants $sizes $vdd] iread vrm
    set load [rbl_load $design]
    dict create \
        vm [vm $constants $sizes $vdd] \
        v0 [v0 $constants $sizes $vdd] \
        v1 [v1 $constants $sizes $vdd] \
        cr [expr {($wpd / $lpd) / ($wpg / $lpg)}] \
        pr [expr {[series $sizes] / ($wpg / $lpg)}] \
        iread $iread vrm $vrm \
        crbl $load \
        cload [expr {$load - [dict get $design c_cell]}] \
        tread [expr {$load * [dict get $design rbl_swing] / $iread}]
}

# ----- report

proc ::habsize::first::report {cell vdd history sizes notes solved figures} {
    set design [cell $cell]
    set lines [list "# habsize first $cell -vdd $vdd" \
        "# hand sizing, generated by habsize/first.tcl; equations in doc/sizing.md" ""]

    set pass 0
    foreach {used constants} $history {
        incr pass
        lappend lines "## pass $pass: device constants at tt, 27 C, on the sizes of the pass"
        dict for {name value} $used {
            lappend lines [format "%s = %s um" $name [::habsize::sizes::decimal $value]]
        }
        dict for {role values} $constants {
            dict with values {}
            lappend lines [format "vt_%s = %.1f mV" $role [expr {1e3 * $vt}]] \
                [format "isat_%s = %.3f uA" $role [expr {1e6 * $isat}]] \
                [format "glin_%s = %.3f uS" $role [expr {1e6 * $glin}]] \
                [format "ioff_%s = %.3f pA" $role [expr {1e12 * $ioff}]]
        }
        lappend lines ""
    }

    dict with solved {}
    lappend lines "## equations, last pass" \
        [format "margin = %.1f mV" [expr {1e3 * [dict get $design margin]}]] \
        [format "vm_start = %.1f mV" [expr {1e3 * $vm}]] \
        [format "node_target = %.1f mV" [expr {1e3 * $target}]] \
        [format "pr_max = %.4f" $pr_max] \
        [format "cr_min = %.4f" $cr_min] \
        [format "rbl_cells = %d" [dict get $design rbl_cells]] \
        [format "c_cell = %.3f fF" [expr {1e15 * [dict get $design c_cell]}]] \
        [format "c_route = %.3f fF" [expr {1e15 * [dict get $design c_route]}]] \
        [format "rbl_swing = %.1f mV" [expr {1e3 * [dict get $design rbl_swing]}]] \
        [format "tread_target = %.3f ns" [expr {1e9 * [dict get $design tread_target]}]] \
        [format "iread_wanted = %.3f uA" [expr {1e6 * $iread_wanted}]] ""

    lappend lines "## sizes written"
    dict for {name value} $sizes {
        lappend lines [format "%s = %s um  # %s" $name [::habsize::sizes::decimal $value] [dict get $notes $name]]
    }
    lappend lines ""

    dict with figures {}
    lappend lines "## hand figures at the sizes written" \
        [format "vm = %.1f mV" [expr {1e3 * $vm}]] \
        [format "v0 = %.1f mV" [expr {1e3 * $v0}]] \
        [format "v1 = %.1f mV" [expr {1e3 * $v1}]] \
        [format "cr = %.4f" $cr] \
        [format "pr = %.4f" $pr] \
        [format "iread = %.3f uA" [expr {1e6 * $iread}]] \
        [format "vrm = %.1f mV" [expr {1e3 * $vrm}]] \
        [format "crbl = %.3f fF" [expr {1e15 * $crbl}]] \
        [format "cload = %.3f fF" [expr {1e15 * $cload}]] \
        [format "tread = %.2f ps" [expr {1e12 * $tread}]]
    return [join $lines \n]
}

# text written through a temporary file
proc ::habsize::first::publish {file text} {
    file mkdir [file dirname $file]
    set temporary [file join [file dirname $file] .[file tail $file].[pid]]
    try {
        set channel [open $temporary w]
        puts $channel $text
        close $channel
        file rename -force $temporary $file
    } on error {message options} {
        catch {close $channel}
        file delete $temporary
        return -options $options $message
    }
}

# ----- command

proc ::habsize::first::usage {} {
    return "usage: habsize first CELL ?-vdd V?"
}

proc ::habsize::first::main {root arguments} {
    global env
    variable passes

    # arguments
    if {[llength $arguments] < 1 || [string index [lindex $arguments 0] 0] eq "-"} {
        fail [usage]
    }
    set arguments [lassign $arguments name]
    set design [cell $name]
    set text 1.2
    while {[set status [::cmdline::getopt arguments {vdd.arg} option value]] > 0} {
        set text $value
    }
    if {$status < 0} {
        fail "$value; [usage]"
    }
    if {$arguments ne {}} {
        fail "unexpected [lindex $arguments 0]; [usage]"
    }
    set vdd [supply $text [dict get $design supply]]

    # tools and inputs, before anything is written
    if {[auto_execok ngspice] eq {}} {
        fail "ngspice is not on PATH"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
        fail "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        fail "$library: no kit library; is PDK_ROOT right?"
    }
    set file [file join $root sizes $name.param]
    set sizes [::habsize::sizes::read $file $name]

    # passes until the widths repeat
    set history {}
    set used $sizes
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set folder [file join $root build runs first $name pass$pass]
        set constants [constants $root $name $used $vdd $folder]
        lappend history $used $constants
        lassign [solve $name $constants $used $vdd] next notes solved
        if {$next eq $used} {
            break
        }
        set used $next
    }
    if {$pass > $passes} {
        fail "widths did not repeat in $passes passes"
    }
    set figures [figures $name $constants $used $vdd]

    # outputs
    set record [file join $root runs $name first.txt]
    set text [report $name $vdd $history $used $notes $solved $figures]
    publish $record $text
    ::habsize::sizes::write $file $name $used \
        "[string toupper $name 0 end] sizes in um, written by habsize first at $vdd V\nequations and inputs in runs/$name/first.txt"
    dict with figures {}
    puts [format "vm %.1f mV, v0 %.1f mV, v1 %.1f mV, iread %.2f uA, tread %.2f ps" \
        [expr {1e3 * $vm}] [expr {1e3 * $v0}] [expr {1e3 * $v1}] [expr {1e6 * $iread}] [expr {1e12 * $tread}]]
    puts "wrote [file join sizes $name.param] and [file join runs $name first.txt]"
}

package provide habsize::first 0.1
