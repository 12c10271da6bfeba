# sky130A rules and drawing procs shared by the layout scripts

# kit rules, um
set cut          0.17 ;# licon and mcon
set via          0.26 ;# via1 as Magic draws it, enclosure included
set diff_space   0.27
set diff_encl    0.04
set diff_encl_end 0.06
set gate_cut     0.055
set poly_width   0.15
set endcap       0.13
set sd_ext       0.25
set poly_space   0.21
set poly_diff    0.075
set pc_diff      0.19
set pc_pdiff     0.235
set pc_encl      0.05
set pc_encl_end  0.08
set li_space     0.17
set li_end       0.08
set m1_width     0.14
set m1_space     0.14
set m1_encl      0.03
set m1_encl_end  0.06
set m2_space     0.14
set nwell_encl   0.18
set ndiff_nwell  0.34
set implant_grow 0.125
set npc_grow     0.1
set tap_encl     0.12

proc grid {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# square contact centred on a point
proc square {layer x y {size 0.17}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# net named on metal in the top cell, not a port
proc probe {name layer x y} {
    square $layer $x $y $::m1_width
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

# port label on metal
proc pin {name layer x y index} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make $index
}

# the bitcell's abstract that layout/ppn10t.tcl writes beside its GDS
proc read_abstract {path} {
    set abstract {}
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[string match #* $line] || [string trim $line] eq {}} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: cannot read '$line'"
        }
        dict set abstract {*}$line
    }
    close $channel
    foreach key {width height vdd_top vss rwl wl track wbl wblb rbl bitline q_x q_y qb_x qb_y} {
        if {![dict exists $abstract $key]} {
            error "$path: no $key"
        }
    }
    return $abstract
}

# Y of a cell's own y at place p of a column, p = 0 bottom up. Odd places
# are flipped, so rows meet top to top, then VDD to VDD.
proc Y {p y} {
    if {$p % 2} {
        return [expr {($p + 1) * $::height - $y}]
    }
    expr {$p * $::height + $y}
}

# Strap columns right of the cells, whose right edge is at x: a met2 VSS
# strap reached by via1 from each VSS track, the dummies' tie blocks left of
# it and a met1 VDD strap beyond it reached by the rails under the met2 strap.
proc strap_columns {x} {
    global via m1_encl m1_space
    set x_vss [expr {$x + 0.2}]
    set w_vss 0.4
    set x_via [expr {$x_vss + $w_vss / 2}]
    set x_ext [expr {$x_via + $via / 2 + $m1_encl}]
    set x_vdd [expr {$x_ext + $m1_space}]
    set w_vdd 0.5
    dict create x_vss $x_vss w_vss $w_vss x_via $x_via x_ext $x_ext \
        x_tie [expr {$x + $m1_space}] x_vdd $x_vdd w_vdd $w_vdd x_edge [expr {$x_vdd + $w_vdd}]
}
