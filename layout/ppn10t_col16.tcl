# PPN10T 16-cell column: the bitcell's GDS placed 18 times, rows 0 to 15
# between a dummy row below and above, mirrored row to row so that the VDD
# rails and the bitline ends abut. Only wiring, the dummies' ties and labels
# are drawn here.
#
# Word lines and read word lines leave on met1 at the left edge. VSS is a met2
# strap on the right, reached by via1 from each row's VSS track; VDD a met1
# strap beyond it, reached by the rails under the met2 strap.

set root [file dirname [file dirname [file normalize [info script]]]]
set cellgds [file join $root build layout ppn10t.gds]
set gdsfile [file join $root build layout ppn10t_col16.gds]
source [file join $root layout rules.tcl]
set rows 16

# the bitcell's outline, rails, tracks and bitlines, as its script drew them
set abstract [read_abstract [file rootname $cellgds].abstract]
dict with abstract {}

# strap columns right of the cell
set straps [strap_columns $width]
dict with straps {}
set y_edge  [expr {($rows + 2) * $height}]
set stub    0.3

drc off
gds readonly true
gds read $cellgds
load ppn10t_col16
box 0 0 0 0

# Place p = 0 to 17 bottom up: p = 0 and 17 the dummies, p = 1 to 16 rows 0
# to 15, odd places flipped.

for {set p 0} {$p < $rows + 2} {incr p} {
    if {$p % 2} {
        getcell ppn10t v child 0 0 parent 0 [grid [expr {($p + 1) * $height}]]um
    } else {
        getcell ppn10t child 0 0 parent 0 [grid [expr {$p * $height}]]um
    }

    # VSS track to the strap
    set y [Y $p $vss]
    rect m1 $width [expr {$y - $track / 2}] $x_ext [expr {$y + $track / 2}]
    rect m1 [expr {$x_via - $via / 2 - $m1_encl}] [expr {$y - $via / 2}] $x_ext [expr {$y + $via / 2}]
    square via1 $x_via $y $via

    # VDD rail to the strap, under the VSS strap
    if {$p % 2} {
        set y1 [Y $p $vdd_top]
        set y2 [Y $p 0]
    } else {
        set y1 [Y $p 0]
        set y2 [Y $p $vdd_top]
    }
    rect m1 $width $y1 $x_vdd $y2

    if {$p == 0 || $p == $rows + 1} {
        # dummy: WL and RWL tracks out to a met1 block on the VSS track,
        # clear of the bitcell's pads at the edge
        foreach y [list $rwl $wl] {
            rect m1 $width [Y $p [expr {$y - $track / 2}]] $x_tie [Y $p [expr {$y + $track / 2}]]
        }
        rect m1 $x_tie [Y $p [expr {$vss - $via / 2}]] $x_ext [Y $p [expr {$wl + $track / 2}]]
    } else {
        # port stubs at the left edge
        foreach {name y} [list WL $wl RWL $rwl] {
            rect m1 0 [Y $p [expr {$y - $track / 2}]] $stub [Y $p [expr {$y + $track / 2}]]
        }
    }
}

# straps
rect m2 $x_vss 0 [expr {$x_vss + $w_vss}] $y_edge
rect m1 $x_vdd 0 $x_edge $y_edge

# bitline stubs at the bottom edge
foreach x [list $wbl $wblb $rbl] {
    rect m2 [expr {$x - $bitline / 2}] 0 [expr {$x + $bitline / 2}] $stub
}

# ports in the schematic's order
set index 1
for {set row 0} {$row < $rows} {incr row} {
    pin WL$row m1 [expr {$stub / 2}] [Y [expr {$row + 1}] $wl] $index
    incr index
}
for {set row 0} {$row < $rows} {incr row} {
    pin RWL$row m1 [expr {$stub / 2}] [Y [expr {$row + 1}] $rwl] $index
    incr index
}
pin RBL  m2 $rbl [expr {$stub / 2}] $index
pin WBL  m2 $wbl [expr {$stub / 2}] [incr index]
pin WBLB m2 $wblb [expr {$stub / 2}] [incr index]
pin VDD  m1 [expr {$x_vdd + $w_vdd / 2}] [expr {$stub / 2}] [incr index]
pin VSS  m2 [expr {$x_vss + $w_vss / 2}] [expr {$stub / 2}] [incr index]

# Each row's Q (met2) and QB (met1) named in the top cell, so that a bench
# finds them in the extraction of a layout that fails lvs.
for {set row 0} {$row < $rows} {incr row} {
    set p [expr {$row + 1}]
    foreach {name layer x y} [list q$row m2 $q_x $q_y qb$row m1 $qb_x $qb_y] {
        probe $name $layer $x [Y $p $y]
    }
}

puts [format "outline_um2 = %.4f" [expr {$x_edge * $y_edge}]]

file mkdir [file dirname $gdsfile]
gds write $gdsfile
quit -noprompt
