# PPN10T 8x8 array: the bitcell's GDS placed in ten rows of ten, rows 0 to 7
# and columns 0 to 7 inside a ring of dummies. Rows are mirrored row to row as
# in the column, so that the VDD rails and the bitline ends abut; columns sit
# side by side and share the horizontal tracks. Only wiring, the dummies' ties
# and labels are drawn here.
#
# A gap on either side of the array cuts the dummy columns' WL and RWL tracks
# from the rows', with VDD and VSS bridged across it. Word lines enter at the
# left edge on met3 over the left dummy column and drop to met1 in the left
# gap. Bitlines leave at the bottom edge, the dummy columns' are tied to VDD at
# the top. VSS is a met2 strap on the right, VDD a met1 strap beyond it.

set root [file dirname [file dirname [file normalize [info script]]]]
set cellgds [file join $root build layout ppn10t.gds]
set gdsfile [file join $root build layout ppn10t_array8x8.gds]
source [file join $root layout rules.tcl]
set size 8

# the bitcell's outline, rails, tracks and bitlines, as its script drew them
set abstract [read_abstract [file rootname $cellgds].abstract]
dict with abstract {}

# met2 and met3 of the word line drops, um
set via2     0.28
set m3_encl  0.025
set m2_via2  0.045
set m3_line  [expr {$via2 + 2 * $m3_encl}]

# columns, left to right
set w_tie   0.3                                ;# left dummies' tie block
set x_dl    [expr {$w_tie + $m1_space}]        ;# left dummy column
set gap_l   1.1
set x_arr   [expr {$x_dl + $width + $gap_l}]   ;# column 0
set gap_r   0.3
set x_dr    [expr {$x_arr + $size * $width + $gap_r}] ;# right dummy column
set x_cells [expr {$x_dr + $width}]

# word line drops in the left gap, and the met3 lines' heights in a cell
set x_rv    [expr {$x_arr - 0.25}]
set x_wv    [expr {$x_rv - 0.5}]
set wl3     [expr {$wl - 0.3}]
set rwl3    [expr {$wl3 - $m3_line - 0.33}]

# strap columns right of the cells
set straps [strap_columns $x_cells]
dict with straps {}
set y_edge  [expr {($size + 2) * $height}]
set stub    0.3

drc off
gds readonly true
gds read $cellgds
load ppn10t_array8x8
box 0 0 0 0

# Place p = 0 to 9 bottom up: p = 0 and 9 the dummy rows, p = 1 to 8 rows 0
# to 7, odd places flipped.

# a met1 track of a cell row from x1 to x2
proc track {p y x1 x2 {half 0.07}} {
    rect m1 $x1 [Y $p [expr {$y - $half}]] $x2 [Y $p [expr {$y + $half}]]
}

# via1 on a met1 stub end, met2 down to via2, met3 out to the left edge
proc drop {p x y1 y3} {
    global via via2 m1_encl m2_via2 m3_encl m3_line
    square via1 $x [Y $p $y1] $via
    rect m1 [expr {$x - $via / 2 - $m1_encl}] [Y $p [expr {$y1 - $via / 2}]] \
        [expr {$x + $via / 2 + $m1_encl}] [Y $p [expr {$y1 + $via / 2}]]
    rect m2 [expr {$x - $via2 / 2}] [Y $p [expr {$y1 + $via / 2 + $m1_encl}]] \
        [expr {$x + $via2 / 2}] [Y $p [expr {$y3 - $via2 / 2 - $m2_via2}]]
    square via2 $x [Y $p $y3] $via2
    rect m3 0 [Y $p [expr {$y3 - $m3_line / 2}]] [expr {$x + $via2 / 2 + $m3_encl}] [Y $p [expr {$y3 + $m3_line / 2}]]
}

set columns [list $x_dl]
for {set col 0} {$col < $size} {incr col} {
    lappend columns [expr {$x_arr + $col * $width}]
}
lappend columns $x_dr

for {set p 0} {$p < $size + 2} {incr p} {
    foreach x $columns {
        if {$p % 2} {
            getcell ppn10t v child 0 0 parent [grid $x]um [grid [expr {($p + 1) * $height}]]um
        } else {
            getcell ppn10t child 0 0 parent [grid $x]um [grid [expr {$p * $height}]]um
        }
    }
    set dummy [expr {$p == 0 || $p == $size + 1}]

    # VDD rail and VSS track across both gaps, and the dummy rows' word lines
    foreach {x1 x2} [list [expr {$x_arr - $gap_l}] $x_arr [expr {$x_dr - $gap_r}] $x_dr] {
        rect m1 $x1 [Y $p 0] $x2 [Y $p $vdd_top]
        track $p $vss $x1 $x2
        if {$dummy} {
            track $p $rwl $x1 $x2
            track $p $wl $x1 $x2
        }
    }

    # word lines of rows 0 to 7 down to met1 in the left gap
    if {!$dummy} {
        track $p $rwl $x_rv $x_arr
        track $p $wl $x_wv $x_arr
        drop $p $x_rv $rwl $rwl3
        drop $p $x_wv $wl $wl3
    }

    # left dummy: WL and RWL tied to the VSS track by a met1 block
    foreach y [list $vss $rwl $wl] {
        track $p $y $w_tie $x_dl
    }
    rect m1 0 [Y $p [expr {$vss - $track / 2}]] $w_tie [Y $p [expr {$wl + $track / 2}]]

    # right dummy: the same, beyond it the VSS strap's via and the VDD rail
    foreach y [list $rwl $wl] {
        track $p $y $x_cells $x_tie
    }
    rect m1 $x_tie [Y $p [expr {$vss - $via / 2}]] $x_ext [Y $p [expr {$wl + $track / 2}]]
    track $p $vss $x_cells $x_ext
    rect m1 [expr {$x_via - $via / 2 - $m1_encl}] [Y $p [expr {$vss - $via / 2}]] $x_ext [Y $p [expr {$vss + $via / 2}]]
    square via1 $x_via [Y $p $vss] $via
    rect m1 $x_cells [Y $p 0] $x_vdd [Y $p $vdd_top]
}

# straps
rect m2 $x_vss 0 [expr {$x_vss + $w_vss}] $y_edge
rect m1 $x_vdd 0 $x_edge $y_edge

# dummy columns' bitlines to the top VDD rail
foreach x [list $x_dl $x_dr] {
    foreach line [list $wbl $wblb $rbl] {
        set xv [expr {$x + $line}]
        set yv [expr {$y_edge - $m1_encl - $via / 2}]
        square via1 $xv $yv $via
        rect m1 [expr {$xv - $via / 2 - $m1_encl}] [expr {$yv - $via / 2}] [expr {$xv + $via / 2 + $m1_encl}] $y_edge
    }
}

# bitline stubs at the bottom edge
for {set col 0} {$col < $size} {incr col} {
    foreach line [list $wbl $wblb $rbl] {
        set x [expr {$x_arr + $col * $width + $line}]
        rect m2 [expr {$x - $bitline / 2}] 0 [expr {$x + $bitline / 2}] $stub
    }
}

# ports in the schematic's order
set index 1
for {set row 0} {$row < $size} {incr row} {
    pin WL$row m3 0.15 [Y [expr {$row + 1}] $wl3] $index
    incr index
}
for {set row 0} {$row < $size} {incr row} {
    pin RWL$row m3 0.15 [Y [expr {$row + 1}] $rwl3] $index
    incr index
}
foreach {name line} [list RBL $rbl WBL $wbl WBLB $wblb] {
    for {set col 0} {$col < $size} {incr col} {
        pin $name$col m2 [expr {$x_arr + $col * $width + $line}] [expr {$stub / 2}] $index
        incr index
    }
}
pin VDD m1 [expr {$x_vdd + $w_vdd / 2}] [expr {$stub / 2}] $index
pin VSS m2 [expr {$x_vss + $w_vss / 2}] [expr {$stub / 2}] [incr index]

# Each cell's Q (met2) and QB (met1) named in the top cell, so that a bench
# finds them in the extraction of a layout that fails lvs.
for {set row 0} {$row < $size} {incr row} {
    set p [expr {$row + 1}]
    for {set col 0} {$col < $size} {incr col} {
        set x0 [expr {$x_arr + $col * $width}]
        foreach {name layer x y} [list q${row}_$col m2 $q_x $q_y qb${row}_$col m1 $qb_x $qb_y] {
            probe $name $layer [expr {$x0 + $x}] [Y $p $y]
        }
    }
}

puts [format "outline_um2 = %.4f" [expr {$x_edge * $y_edge}]]

file mkdir [file dirname $gdsfile]
gds write $gdsfile
quit -noprompt
