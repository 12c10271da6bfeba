# Square-law hand estimate of the PPN10T write trip, from single-device runs.
#
# One operating point of each device at the run's sizes gives k and Vt
# from two saturation currents. The estimate then takes QB's inverter at its
# switching point VM and finds the WBL at which PGL sinks what the PUR and PXR
# stack sources into Q at VM. The same devices give a model write butterfly,
# whose WSNM the snm routine takes, and the PG strength at which it falls to a
# limit. Working: doc/ppn10t.md.
#
# usage: tclsh habsize/hand.tcl bench          as a signoff command bench
#        tclsh habsize/hand.tcl trip VDD K,VT...  from given constants
#        tclsh habsize/hand.tcl wsnm VDD STRENGTH K,VT...
#        tclsh habsize/hand.tcl weakest VDD LIMIT STRENGTH STRENGTH K,VT...

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here variant.tcl]
source [file join $here snm.tcl]

namespace eval ::habsize::hand {
    # devices of the estimate: name, instance in the cell, type
    variable devices {
        pg XPGL nfet
        pd XPDL nfet
        pu XPUR pfet
        px XPXR pfet
    }
}

proc ::habsize::hand::broken {message} {
    return -code error -level 2 -errorcode {HABSIZE HAND} $message
}

# k and Vt of the square law through two saturation points
proc ::habsize::hand::fit {current1 current2 vgs1 vgs2} {
    if {$current1 <= 0 || $current2 <= $current1 || $vgs2 <= $vgs1} {
        broken "currents $current1 and $current2 A at $vgs1 and $vgs2 V do not rise"
    }
    set slope [expr {(sqrt($current2) - sqrt($current1)) / ($vgs2 - $vgs1)}]
    return [list [expr {2.0 * $slope * $slope}] [expr {$vgs1 - sqrt($current1) / $slope}]]
}

# square-law drain current, magnitudes
proc ::habsize::hand::ids {k vt vgs vds} {
    set overdrive [expr {$vgs - $vt}]
    if {$overdrive <= 0 || $vds <= 0} {
        return 0.0
    }
    if {$vds >= $overdrive} {
        return [expr {$k / 2.0 * $overdrive * $overdrive}]
    }
    return [expr {$k * ($overdrive * $vds - $vds * $vds / 2.0)}]
}

# root of a rising or falling function between low and high
proc ::habsize::hand::bisect {function low high} {
    set flow [{*}$function $low]
    set fhigh [{*}$function $high]
    if {($flow > 0) == ($fhigh > 0)} {
        broken "no root between $low and $high V"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set fmiddle [{*}$function $middle]
        if {($fmiddle > 0) == ($flow > 0)} {
            set low $middle
            set flow $fmiddle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# current of PU (gate at gate) over PX (gate at 0) into a node at out
proc ::habsize::hand::stack {constants vdd gate out} {
    lassign [dict get $constants pu] ku vtu
    lassign [dict get $constants px] kx vtx
    set balance [list apply {{ku vtu kx vtx vdd gate out x} {
        expr {[::habsize::hand::ids $ku $vtu [expr {$vdd - $gate}] [expr {$vdd - $x}]]
            - [::habsize::hand::ids $kx $vtx $x [expr {$x - $out}]]}
    }} $ku $vtu $kx $vtx $vdd $gate $out]
    # an off device leaves nothing to balance
    set low [expr {$out + 1e-9}]
    if {[{*}$balance $low] <= 0 || [{*}$balance $vdd] >= 0} {
        return 0.0
    }
    set x [bisect $balance $low $vdd]
    return [ids $ku $vtu [expr {$vdd - $gate}] [expr {$vdd - $x}]]
}

# VM of QB's inverter, the pull-up current at Q = VM with QB low, and the trip WBL
proc ::habsize::hand::trip {constants vdd {qb 0.2}} {
    lassign [dict get $constants pd] kd vtd
    lassign [dict get $constants pg] kg vtg

    # PDL against the PUL and PXL stack and PGR from WBLB, at QB = Q = VM
    set inverter [list apply {{constants vdd kd vtd kg vtg vm} {
        expr {[::habsize::hand::ids $kd $vtd $vm $vm]
            - [::habsize::hand::stack $constants $vdd $vm $vm]
            - [::habsize::hand::ids $kg $vtg [expr {$vdd - $vm}] [expr {$vdd - $vm}]]}
    }} $constants $vdd $kd $vtd $kg $vtg]
    set vm [bisect $inverter [expr {0.05 * $vdd}] [expr {0.95 * $vdd}]]

    # PGL, WL at VDD, sinking the stack's current from Q at VM into WBL
    set pullup [stack $constants $vdd $qb $vm]
    set access [list apply {{kg vtg vdd vm pullup wbl} {
        expr {[::habsize::hand::ids $kg $vtg [expr {$vdd - $wbl}] [expr {$vm - $wbl}]] - $pullup}
    }} $kg $vtg $vdd $vm $pullup]
    set wbl [bisect $access 0.0 [expr {$vm - 1e-9}]]
    return [dict create vm $vm pullup $pullup vtrip $wbl]
}

# ----- model write butterfly

# net current into a storage node at out: its PU and PX stack and its PG in,
# its PD out; PG's gate is at VDD and its bitline at VDD or 0
proc ::habsize::hand::node {constants vdd gate bitline out} {
    lassign [dict get $constants pd] kd vtd
    lassign [dict get $constants pg] kg vtg
    if {$bitline > $out} {
        set access [ids $kg $vtg [expr {$vdd - $out}] [expr {$bitline - $out}]]
    } else {
        set access [expr {-[ids $kg $vtg [expr {$vdd - $bitline}] [expr {$out - $bitline}]]}]
    }
    return [expr {[stack $constants $vdd $gate $out] + $access - [ids $kd $vtd $gate $out]}]
}

# constants of the four devices and a supply that the model can take
proc ::habsize::hand::valid {constants vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        broken "supply $vdd V is not above 0"
    }
    if {[catch {dict size $constants}]} {
        broken "constants are not a dictionary: $constants"
    }
    foreach name {pg pd pu px} {
        if {![dict exists $constants $name] || [llength [dict get $constants $name]] != 2} {
            broken "no k and Vt of $name"
        }
        lassign [dict get $constants $name] k vt
        if {![string is double -strict $k] || $k <= 0 || ![string is double -strict $vt]} {
            broken "$name: k $k and Vt $vt are not a positive k and a Vt"
        }
    }
}

# the node voltage where the net current, falling with it, is zero
proc ::habsize::hand::settle {constants vdd gate bitline} {
    if {[node $constants $vdd $gate $bitline 0.0] <= 0} {
        return 0.0
    }
    if {[node $constants $vdd $gate $bitline $vdd] >= 0} {
        return $vdd
    }
    set balance [list ::habsize::hand::node $constants $vdd $gate $bitline]
    return [bisect $balance 0.0 $vdd]
}

# butterfly of a write of '0' into a held '1': curve A forces Q with WBLB at
# VDD, curve B forces QB with WBL at 0; each a list of {forced read} points
proc ::habsize::hand::write_curves {constants vdd steps} {
    valid $constants $vdd
    if {![string is integer -strict $steps] || $steps < 2} {
        broken "steps $steps is not a whole number of at least 2"
    }
    set curvea {}
    set curveb {}
    for {set step 0} {$step <= $steps} {incr step} {
        set forced [expr {$step * $vdd / $steps}]
        lappend curvea [list $forced [settle $constants $vdd $forced $vdd]]
        lappend curveb [list $forced [settle $constants $vdd $forced 0.0]]
    }
    return [list $curvea $curveb]
}

# WSNM of the model cell with PG's k times strength, by the snm routine; a
# write that the old state survives fails as the routine fails
proc ::habsize::hand::wsnm {constants vdd strength {steps 1200}} {
    if {![string is double -strict $strength] || $strength <= 0} {
        broken "PG strength $strength is not above 0"
    }
    valid $constants $vdd
    lassign [dict get $constants pg] k vt
    dict set constants pg [list [expr {$k * $strength}] $vt]
    lassign [write_curves $constants $vdd $steps] curvea curveb
    return [::habsize::snm::margin_of write $curvea $curveb]
}

# WSNM in volts, or -1 where the write leaves no margin
proc ::habsize::hand::figure {constants vdd strength steps} {
    if {[catch {wsnm $constants $vdd $strength $steps} result options]} {
        if {[lrange [dict get $options -errorcode] 0 2] eq {HABSIZE SNM UNMEASURABLE}} {
            return -1.0
        }
        return -options $options $result
    }
    return [dict get $result wsnm]
}

# The least PG strength, between the two given in either order, whose model
# WSNM is at least limit. The figure rises with PG's strength, so the search
# halves the bracket a fixed number of rounds and returns its strong end.
proc ::habsize::hand::weakest {constants vdd limit one other {steps 1200} {rounds 12}} {
    valid $constants $vdd
    if {![string is double -strict $limit] || $limit <= 0} {
        broken "limit $limit V is not above 0"
    }
    if {![string is integer -strict $rounds] || $rounds < 1} {
        broken "rounds $rounds is not a whole number of at least 1"
    }
    foreach strength [list $one $other] {
        if {![string is double -strict $strength] || $strength <= 0} {
            broken "PG strength $strength is not above 0"
        }
    }
    set weak [expr {min($one, $other)}]
    set strong [expr {max($one, $other)}]
    if {$weak == $strong} {
        broken "PG strengths $one and $other make no bracket"
    }
    set high [figure $constants $vdd $strong $steps]
    if {$high < 0} {
        broken "the old state survives the write at PG strength $strong"
    }
    if {$high < $limit} {
        broken [format "WSNM %.2f mV at PG strength %g is below the %.2f mV limit" \
            [expr {1e3 * $high}] $strong [expr {1e3 * $limit}]]
    }
    set low [figure $constants $vdd $weak $steps]
    if {$low >= $limit} {
        broken [format "WSNM %.2f mV at PG strength %g already meets the %.2f mV limit" \
            [expr {1e3 * $low}] $weak [expr {1e3 * $limit}]]
    }

    for {set round 0} {$round < $rounds} {incr round} {
        set middle [expr {($weak + $strong) / 2.0}]
        set value [figure $constants $vdd $middle $steps]
        if {$value >= $limit} {
            set strong $middle
            set high $value
        } else {
            set weak $middle
            set low $value
        }
    }
    return [dict create strength $strong wsnm $high below $weak wsnm_below $low]
}

# model, W and L of each device, from the cell's schematic netlist
proc ::habsize::hand::sizes {text} {
    variable devices
    regsub -all {\n\+} $text { } text
    set sizes [dict create]
    foreach {name instance type} $devices {
        set found [regexp -all -inline -nocase -line "^$instance\\s.*\$" $text]
        if {[llength $found] != 1} {
            broken "no single $instance in the cell netlist; is it the schematic?"
        }
        set words [regexp -all -inline {\S+} [lindex $found 0]]
        set model [lindex $words 5]
        set w {}
        set l {}
        foreach word [lrange $words 6 end] {
            regexp -nocase {^w=(\S+)$} $word -> w
            regexp -nocase {^l=(\S+)$} $word -> l
        }
        if {![string is double -strict $w] || ![string is double -strict $l]
                || ![string match "sky130_fd_pr__${type}_*" $model]} {
            broken "$instance is not a $type with numeric W and L: [lindex $found 0]"
        }
        dict set sizes $name [list $model $w $l]
    }
    return $sizes
}

# single-device deck; each device at two gate voltages in saturation
proc ::habsize::hand::deck {sizes vdd} {
    variable devices
    set low [expr {$vdd / 2.0 + 0.1}]
    set lines [list "* single devices for the hand estimate" \
        "vdrain drain 0 $vdd" "vlow low 0 $low" "vhigh high 0 $vdd" \
        "vplow plow 0 [expr {$vdd - $low}]" "vphigh phigh 0 0"]
    foreach {name instance type} $devices {
        lassign [dict get $sizes $name] model w l
        if {$type eq "nfet"} {
            lappend lines "x${name}1 drain low 0 0 $model w=$w l=$l" \
                "x${name}2 drain high 0 0 $model w=$w l=$l"
        } else {
            lappend lines "x${name}1 0 plow drain drain $model w=$w l=$l" \
                "x${name}2 0 phigh drain drain $model w=$w l=$l"
        }
    }
    lappend lines .control "set num_threads=1" op
    foreach {name instance type} $devices {
        set model [lindex [dict get $sizes $name] 0]
        foreach point {1 2} {
            lappend lines "let id_$name$point = abs(@m.x$name$point.m$model\[id\])" \
                "echo id_$name$point = \$&id_$name$point"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# constants from the deck's log: name -> {k vt}
proc ::habsize::hand::constants {log vdd} {
    variable devices
    set low [expr {$vdd / 2.0 + 0.1}]
    set constants [dict create]
    foreach {name instance type} $devices {
        set currents {}
        foreach point {1 2} {
            set found [regexp -all -inline -line "^id_$name$point = (\\S+)\$" $log]
            if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
                broken "no single current id_$name$point in the device run"
            }
            lappend currents [lindex $found 1]
        }
        dict set constants $name [fit {*}$currents $low $vdd]
    }
    return $constants
}

proc ::habsize::hand::bench {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq {}} {
            broken "$name is not set; run as a signoff command bench"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    set lines [split [deck [sizes [::habsize::variant::slurp $env(SIGNOFF_NETLIST)]] $vdd] \n]
    set text [join [linsert $lines 1 ".include $env(SIGNOFF_HEADER)"] \n]
    set log [::habsize::variant::ngspice $env(SIGNOFF_DIR) devices $text]

    set constants [constants $log $vdd]
    set result [trip $constants $vdd]
    set lines {}
    foreach {name instance type} $::habsize::hand::devices {
        lassign [dict get $constants $name] k vt
        lappend lines [format "k_%s = %.1f" $name [expr {1e6 * $k}]] \
            [format "vt_%s = %.1f" $name [expr {1e3 * $vt}]]
    }
    lappend lines [format "vm_hand = %.1f" [expr {1e3 * [dict get $result vm]}]] \
        [format "vtrip_hand = %.1f" [expr {1e3 * [dict get $result vtrip]}]]
    return $lines
}

# constants typed as K,VT for pg, pd, pu and px, in A/V2 and V
proc ::habsize::hand::typed {pairs} {
    set constants [dict create]
    foreach name {pg pd pu px} pair $pairs {
        set values [split $pair ,]
        if {[llength $values] != 2 || ![string is double -strict [lindex $values 0]]
                || ![string is double -strict [lindex $values 1]]} {
            error "$name: $pair is not K,VT"
        }
        dict set constants $name $values
    }
    return $constants
}

proc ::habsize::hand::main {arguments} {
    set usage [join {
        "usage: tclsh habsize/hand.tcl bench"
        "       tclsh habsize/hand.tcl trip VDD K_PG,VT_PG K_PD,VT_PD K_PU,VT_PU K_PX,VT_PX"
        "       tclsh habsize/hand.tcl wsnm VDD STRENGTH K_PG,VT_PG K_PD,VT_PD K_PU,VT_PU K_PX,VT_PX"
        "       tclsh habsize/hand.tcl weakest VDD LIMIT STRENGTH STRENGTH K_PG,VT_PG K_PD,VT_PD K_PU,VT_PU K_PX,VT_PX"
    } \n]
    switch -- [lindex $arguments 0] {
        bench {
            if {[llength $arguments] != 1} {
                error $usage
            }
            puts [join [bench] \n]
        }
        trip {
            if {[llength $arguments] != 6} {
                error $usage
            }
            set result [trip [typed [lrange $arguments 2 end]] [lindex $arguments 1]]
            dict for {key value} $result {
                puts [format "%s = %.4g" $key $value]
            }
        }
        wsnm {
            if {[llength $arguments] != 7} {
                error $usage
            }
            lassign $arguments command vdd strength
            set result [wsnm [typed [lrange $arguments 3 end]] $vdd $strength]
            puts [format "wsnm_model = %.2f" [expr {1e3 * [dict get $result wsnm]}]]
            puts [format "lobe_model = %.2f" [expr {1e3 * [dict get $result lobe]}]]
            puts "wsnm_model_at_rail = [dict get $result at_rail]"
        }
        weakest {
            if {[llength $arguments] != 9} {
                error $usage
            }
            lassign $arguments command vdd limit one other
            set result [weakest [typed [lrange $arguments 5 end]] $vdd $limit $one $other]
            puts [format "strength = %.5f" [dict get $result strength]]
            puts [format "wsnm_model = %.2f" [expr {1e3 * [dict get $result wsnm]}]]
            puts [format "strength_below = %.5f" [dict get $result below]]
            set below [dict get $result wsnm_below]
            puts "wsnm_model_below = [expr {$below < 0 ? "failed" : [format %.2f [expr {1e3 * $below}]]}]"
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::habsize::hand::main $argv} message]} {
        puts stderr "hand.tcl: $message"
        exit 1
    }
}
