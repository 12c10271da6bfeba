# Square-law hand estimate of the PPN10T write trip, from single-device runs.
#
# One operating point of each device at the run's sizes gives k and Vt
# from two saturation currents. The estimate then takes QB's inverter at its
# switching point VM and finds the WBL at which PGL sinks what the PUR and PXR
# stack sources into Q at VM. Working: doc/ppn10t.md.
#
# usage: tclsh habsize/hand.tcl bench          as a signoff command bench
#        tclsh habsize/hand.tcl trip VDD K,VT...  from given constants

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here variant.tcl]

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

proc ::habsize::hand::main {arguments} {
    set usage "usage: tclsh habsize/hand.tcl bench\n       tclsh habsize/hand.tcl trip VDD K_PG,VT_PG K_PD,VT_PD K_PU,VT_PU K_PX,VT_PX"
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
            set constants [dict create]
            foreach name {pg pd pu px} pair [lrange $arguments 2 end] {
                set values [split $pair ,]
                if {[llength $values] != 2 || ![string is double -strict [lindex $values 0]]
                        || ![string is double -strict [lindex $values 1]]} {
                    error "$name: $pair is not K,VT"
                }
                dict set constants $name $values
            }
            set result [trip $constants [lindex $arguments 1]]
            dict for {key value} $result {
                puts [format "%s = %.4g" $key $value]
            }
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
