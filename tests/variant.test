# bench-only variants of the PPN10T schematic netlist

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root habsize variant.tcl]
set cells [::habsize::variant::slurp [file join $root tests fixtures cells.spice]]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] $message]
}

# subckt line and each device's name and four nodes
proc nodes {text} {
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt [lindex $words 0]]} {
            lappend result [lrange $words 1 end]
        } elseif {[string match X* [lindex $words 0]]} {
            lappend result [lrange $words 0 4]
        }
    }
    return $result
}

test variant-open {gates on Q and QB moved to QG and QBG} -body {
    nodes [::habsize::variant::derive open $cells]
} -result {{ppn10t_open WL RWL WBL WBLB RBL VDD VSS Q QB XL QG QBG} {XPUL XL QG VDD VDD} {XPXL QB VSS XL VDD} {XPDL QB QG VSS VSS} {XPUR XR QBG VDD VDD} {XPXR Q VSS XR VDD} {XPDR Q QBG VSS VSS} {XPGR WBLB WL QB VSS} {XPGL WBL WL Q VSS} {XRA RBL RWL RM VSS} {XRD RM XL VSS VSS}}

test variant-px-input {PX gated by its own inverter's input} -body {
    lsearch -all -inline -glob [nodes [::habsize::variant::derive px_input $cells]] XPX*
} -result {{XPXL QB Q XL VDD} {XPXR Q QB XR VDD}}

test variant-px-output {PX gated by its own inverter's output} -body {
    lsearch -all -inline -glob [nodes [::habsize::variant::derive px_output $cells]] XPX*
} -result {{XPXL QB QB XL VDD} {XPXR Q Q XR VDD}}

test variant-sizes-kept {device parameters unchanged} -body {
    set line [lsearch -inline -regexp [split [::habsize::variant::derive open $cells] \n] {^XPDL }]
    lrange [regexp -all -inline {\S+} $line] 5 7
} -result {sky130_fd_pr__nfet_01v8_lvt l=0.35 w=0.84}

test variant-unknown {an unknown variant} -body {
    failure {::habsize::variant::derive px_vdd $cells}
} -result {{HABSIZE VARIANT} {unknown variant px_vdd, expected one of open, px_input, px_output}}

test variant-no-cell {a netlist without ppn10t} -body {
    failure {::habsize::variant::derive open [string map {{.subckt ppn10t } {.subckt sram6t }} $cells]}
} -result {{HABSIZE VARIANT} {no subcircuit ppn10t}}

test variant-extracted {a netlist without the schematic's device names} -body {
    failure {::habsize::variant::derive open [string map {XPUR X7} $cells]}
} -result {{HABSIZE VARIANT} {moved the gates of XPDL XPDR XPUL, not of XPDL XPDR XPUL XPUR; is this the schematic netlist?}}

test variant-wrong-gate {a device whose gate is not where expected} -body {
    failure {::habsize::variant::derive px_input [string map {{XPXL QB VSS} {XPXL QB VDD}} $cells]}
} -result {{HABSIZE VARIANT} {XPXL has its gate on VDD, not on VSS}}

test variant-no-ends {a cell without .ends} -body {
    failure {::habsize::variant::derive open [string map {.ends {}} $cells]}
} -result {{HABSIZE VARIANT} {no .ends of ppn10t}}

test variant-run-no-env {run outside a signoff command bench} -body {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        unset -nocomplain ::env($name)
    }
    failure {::habsize::variant::run build/benches/snm_open.spice open}
} -result {{HABSIZE VARIANT} {SIGNOFF_DIR is not set; run as a signoff command bench}}

cleanupTests
