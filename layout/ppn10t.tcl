# PPN10T bitcell, drawn with sky130A logic rules
#
# Gates run horizontally and diffusion vertically. The storage core is mirrored
# about a vertical axis: n strips outside, p strips in a shared n-well in the
# middle, the two input polys contacted in the gaps between them. The read
# stack stands to the right of the core, a substrate tap to its left.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root habsize sizes.tcl]
source [file join $root layout rules.tcl]
# a sweep point gives its own size file and GDS
set sizefile [file join $root sizes ppn10t.param]
set gdsfile [file join $root build layout ppn10t.gds]
if {[info exists env(HABSIZE_SIZES)]} {
    set sizefile $env(HABSIZE_SIZES)
    set gdsfile $env(HABSIZE_GDS)
}
set size [::habsize::sizes::read $sizefile ppn10t]
dict with size {}

# layout choices, um
set tap_clear [expr {$cut / 2 + $tap_encl + $diff_space - (max($wpu, $wpx) - $wpu)}]
set centre    [expr {max(2 * $pc_pdiff + $cut, 2 * $tap_clear)}] ;# PX contact, n-well tap beside PU
set read_gap  [expr {$endcap + $poly_space + $pc_encl + $cut + $pc_diff}]
set tap_width [expr {$cut + 2 * $diff_encl}]
set tap_height [expr {$cut + 2 * $tap_encl}]
set row_cut   0.08 ;# contact to gate where li crosses the gate row

# half a width, down to the 5 nm grid, for contacts centred on a strip
proc half {width} {
    expr {floor($width / 0.01 + 1e-6) * 0.005}
}

proc mirror {x} {
    expr {2 * $::axis - $x}
}

# rows, bottom up
set y_pbot    $nwell_encl
set y_vdd     [expr {$y_pbot + $diff_encl + $cut / 2}]
set y_pu      [expr {$y_vdd + $cut / 2 + $row_cut + $lpu / 2}]
set y_mid     [expr {$y_pu + $lpu / 2 + $row_cut + $cut / 2}]
set h_core    [expr {max($lpd, $lpx, $lrd)}]
set track_pad [expr {$cut / 2 + $m1_encl}]
set y_core    [expr {max($y_mid + $cut / 2 + $gate_cut + $h_core / 2, $y_mid + $via / 2 + $m1_space + $track_pad)}]
set y_q       [expr {$y_core + $h_core / 2 + $row_cut + $cut / 2}]
set y_ptop    [expr {$y_q + $cut / 2 + $diff_encl}]
set h_word    [expr {max($lpg, $lra)}]
set y_rwl     [expr {$y_core + $lrd / 2 + $poly_space + $pc_encl + $cut / 2}]
set y_word    [expr {max($y_ptop + $poly_diff + $h_word / 2, $y_q + $cut / 2 + $gate_cut + $h_word / 2, $y_rwl + 2 * $track_pad + $m1_space)}]
set y_bl      [expr {max($y_word + $h_word / 2 + $gate_cut + $cut / 2, $y_word + $m1_width / 2 + $m1_space + $via / 2)}]
set y_ntop    [expr {$y_bl + $cut / 2 + $diff_encl}]
set y_nbot    [expr {$y_mid - $cut / 2 - $diff_encl}]
set y_top     [expr {$y_ntop + max($implant_grow, $diff_space / 2)}] ;# mirrored rows abut here

# width steps, kept clear of the gates on either side
proc step {wide_below low high} {
    upvar poly_diff poly_diff sd_ext sd_ext
    if {$wide_below} {
        set y [expr {$high - $poly_diff}]
        set ok [expr {$y >= $low + $sd_ext}]
    } else {
        set y [expr {$low + $poly_diff}]
        set ok [expr {$y <= $high - $sd_ext}]
    }
    if {!$ok} {
        error "no room for a width step between gates at $low and $high um"
    }
    return $y
}
set y_nstep [step [expr {$wpd >= $wpg}] [expr {$y_core + $lpd / 2}] [expr {$y_word - $lpg / 2}]]
set y_pstep [step [expr {$wpu >= $wpx}] [expr {$y_pu + $lpu / 2}] [expr {$y_core - $lpx / 2}]]
set y_rstep [step [expr {$wrd >= $wra}] [expr {$y_core + $lrd / 2}] [expr {$y_word - $lra / 2}]]

# input contact just past the n strip, and Q dropping down the gap clear of XL
set gate_off [expr {$poly_diff + $poly_width / 2}]
set drop_off [expr {[half $wpu] - $cut - $li_end - $li_space}]
set gap [expr {max($gate_off + $poly_width / 2 + $poly_space + $endcap,
                   $gate_off + $cut / 2 + $pc_pdiff,
                   $gate_off + $cut + $li_space - $drop_off)}]

# columns of the left half
set x_tap   $implant_grow
set x_nout  [expr {$x_tap + $tap_width + $diff_space}]
set x_nin   [expr {$x_nout + max($wpd, $wpg)}]
set x_pout  [expr {$x_nin + $gap}]
set x_pin   [expr {$x_pout + max($wpu, $wpx)}]
set axis    [expr {$x_pin + $centre / 2}]
if {abs($axis / 0.005 - round($axis / 0.005)) > 1e-6} {
    error "mirror axis $axis um is off the 5 nm grid"
}

# contact columns
set x_ncut  [expr {$x_nin - $diff_encl_end - $cut / 2}]      ;# Q and VSS on the n strip, inner side
set x_nvss  [expr {$x_nin - $wpd + $diff_encl_end + $cut / 2}] ;# VSS on the PD strip, outer side
set x_pcut  [expr {$x_pout + $diff_encl_end + $cut / 2}]     ;# Q on the p strip
set x_pvdd  [expr {$x_pout + [half $wpu]}]
set x_bl    [expr {$x_nin - [half $wpg]}]
set x_gate  [expr {$x_nin + $gate_off}]
set x_drop  [expr {$x_pout + $drop_off}]

drc off
load ppn10t
box 0 0 0 0

# x in the half being drawn
proc X {x} {
    if {$::side > 0} {
        return $x
    }
    mirror $x
}

# the two halves of the core
foreach side {1 -1} {

    # n strip: PD below, PG above, aligned on the inner edge
    rect ndiff [X [expr {$x_nin - $wpd}]] $y_nbot [X $x_nin] $y_nstep
    rect ndiff [X [expr {$x_nin - $wpg}]] $y_nstep [X $x_nin] $y_ntop
    rect poly [X [expr {$x_nin - max($wpd, $wpg) - $endcap}]] [expr {$y_core - $lpd / 2}] \
        [X [expr {$x_gate + $poly_width / 2}]] [expr {$y_core + $lpd / 2}]
    rect nfetlvt [X [expr {$x_nin - $wpd}]] [expr {$y_core - $lpd / 2}] [X $x_nin] [expr {$y_core + $lpd / 2}]
    rect nfetlvt [X [expr {$x_nin - $wpg}]] [expr {$y_word - $lpg / 2}] [X $x_nin] [expr {$y_word + $lpg / 2}]

    # p strip: PU below, PX above, aligned on the outer edge
    rect pdiff [X $x_pout] $y_pbot [X [expr {$x_pout + $wpu}]] $y_pstep
    rect pdiff [X $x_pout] $y_pstep [X [expr {$x_pout + $wpx}]] $y_ptop
    rect pfetlvt [X $x_pout] [expr {$y_pu - $lpu / 2}] [X [expr {$x_pout + $wpu}]] [expr {$y_pu + $lpu / 2}]
    rect pfetlvt [X $x_pout] [expr {$y_core - $lpx / 2}] [X [expr {$x_pout + $wpx}]] [expr {$y_core + $lpx / 2}]

    # input poly: PD gate, jog down the gap, PU gate, contact below the n strip
    set y_gcut [expr {$y_nbot - $pc_diff - $cut / 2}]
    rect poly [X [expr {$x_gate - $poly_width / 2}]] [expr {$y_gcut - $cut / 2 - $pc_encl}] \
        [X [expr {$x_gate + $poly_width / 2}]] [expr {$y_core + $lpd / 2}]
    rect poly [X [expr {$x_gate - $cut / 2 - $pc_encl}]] [expr {$y_gcut - $cut / 2 - $pc_encl_end}] \
        [X [expr {$x_gate + $cut / 2 + $pc_encl}]] [expr {$y_gcut + $cut / 2 + $pc_encl_end}]
    rect poly [X [expr {$x_gate - $poly_width / 2}]] [expr {$y_pu - $lpu / 2}] \
        [X [expr {$x_pout + $wpu + $endcap}]] [expr {$y_pu + $lpu / 2}]
    rect pfetlvt [X $x_pout] [expr {$y_pu - $lpu / 2}] [X [expr {$x_pout + $wpu}]] [expr {$y_pu + $lpu / 2}]
    square pc [X $x_gate] $y_gcut

    # contacts: VDD, VSS, Q on both strips, bitline
    square pdc [X $x_pvdd] $y_vdd
    square ndc [X $x_nvss] $y_mid
    square ndc [X $x_ncut] $y_q
    square pdc [X $x_pcut] $y_q
    square ndc [X $x_bl] $y_bl

    # Q strap and its drop down the gap
    rect li [X [expr {$x_ncut - $cut / 2 - $li_end}]] [expr {$y_q - $cut / 2}] [X [expr {$x_pcut + $cut / 2 + $li_end}]] [expr {$y_q + $cut / 2}]

    # VSS: n strip contact up to the VSS track
    rect li [X [expr {$x_nvss - $cut / 2}]] [expr {$y_mid - $cut / 2 - $li_end}] [X [expr {$x_nvss + $cut / 2}]] [expr {$y_core + $cut / 2}]
    square mcon [X $x_nvss] $y_core

    # bitline: contact, mcon, via1, met2 column
    rect li [X [expr {$x_bl - $cut / 2 - $li_end}]] [expr {$y_bl - $cut / 2}] [X [expr {$x_bl + $cut / 2 + $li_end}]] [expr {$y_bl + $cut / 2}]
    square mcon [X $x_bl] $y_bl
    square via1 [X $x_bl] $y_bl $via
    rect m1 [X [expr {$x_bl - $via / 2 - $m1_encl}]] [expr {$y_bl - $via / 2}] [X [expr {$x_bl + $via / 2 + $m1_encl}]] [expr {$y_bl + $via / 2}]
    rect m2 [X [expr {$x_bl - $via / 2}]] 0 [X [expr {$x_bl + $via / 2}]] $y_top

    # VDD contact and its mcon
    rect li [X [expr {$x_pvdd - $cut / 2 - $li_end}]] [expr {$y_vdd - $cut / 2}] [X [expr {$x_pvdd + $cut / 2 + $li_end}]] [expr {$y_vdd + $cut / 2}]
    square mcon [X $x_pvdd] $y_vdd
    rect m1 [X [expr {$x_pvdd - $cut / 2 - $m1_encl_end}]] 0 [X [expr {$x_pvdd + $cut / 2 + $m1_encl_end}]] [expr {$y_vdd + $cut / 2 + $m1_encl}]
}

# PX gates on VSS, one poly across the centre
rect poly [expr {$x_pout - $endcap}] [expr {$y_core - $lpx / 2}] [mirror [expr {$x_pout - $endcap}]] [expr {$y_core + $lpx / 2}]
rect pfetlvt $x_pout [expr {$y_core - $lpx / 2}] [expr {$x_pout + $wpx}] [expr {$y_core + $lpx / 2}]
rect pfetlvt [mirror $x_pout] [expr {$y_core - $lpx / 2}] [mirror [expr {$x_pout + $wpx}]] [expr {$y_core + $lpx / 2}]
square pc $axis $y_core
rect li [expr {$axis - $cut / 2 - $li_end}] [expr {$y_core - $cut / 2}] [expr {$axis + $cut / 2 + $li_end}] [expr {$y_core + $cut / 2}]
square mcon $axis $y_core

# word line poly across both access devices, contacted in the centre
rect poly [expr {$x_nin - max($wpd, $wpg) - $endcap}] [expr {$y_word - $lpg / 2}] \
    [mirror [expr {$x_nin - max($wpd, $wpg) - $endcap}]] [expr {$y_word + $lpg / 2}]
rect nfetlvt [expr {$x_nin - $wpg}] [expr {$y_word - $lpg / 2}] $x_nin [expr {$y_word + $lpg / 2}]
rect nfetlvt [mirror [expr {$x_nin - $wpg}]] [expr {$y_word - $lpg / 2}] [mirror $x_nin] [expr {$y_word + $lpg / 2}]
square pc $axis $y_word
rect li [expr {$axis - $cut / 2 - $li_end}] [expr {$y_word - $cut / 2}] [expr {$axis + $cut / 2 + $li_end}] [expr {$y_word + $cut / 2}]
square mcon $axis $y_word

# n-well and its tap
rect nwell [expr {$x_pout - $nwell_encl}] 0 [mirror [expr {$x_pout - $nwell_encl}]] [expr {$y_ptop + $nwell_encl}]
rect nsd [expr {$axis - $cut / 2 - $tap_encl}] [expr {$y_vdd - $cut / 2 - $diff_encl}] \
    [expr {$axis + $cut / 2 + $tap_encl}] [expr {$y_vdd + $cut / 2 + $diff_encl}]
square nsc $axis $y_vdd
square mcon $axis $y_vdd
rect li [expr {$x_pvdd - $cut / 2}] [expr {$y_vdd - $cut / 2}] [mirror [expr {$x_pvdd - $cut / 2}]] [expr {$y_vdd + $cut / 2}]
rect m1 [expr {$axis - $cut / 2 - $m1_encl_end}] 0 [expr {$axis + $cut / 2 + $m1_encl_end}] [expr {$y_vdd + $cut / 2 + $m1_encl}]

# substrate tap, left edge
rect psd $x_tap [expr {$y_core - $tap_height / 2}] [expr {$x_tap + $tap_width}] [expr {$y_core + $tap_height / 2}]
square psc [expr {$x_tap + $tap_width / 2}] $y_core
rect li [expr {$x_tap + $tap_width / 2 - $cut / 2 - $li_end}] [expr {$y_core - $cut / 2}] [expr {$x_nvss + $cut / 2}] [expr {$y_core + $cut / 2}]
square mcon [expr {$x_tap + $tap_width / 2}] $y_core

# Q: drop down the left gap to a via stack, met2 across to the right input contact
set y_gcut [expr {$y_nbot - $pc_diff - $cut / 2}]
rect li [expr {$x_drop - $cut / 2}] [expr {$y_mid - $cut / 2}] [expr {$x_drop + $cut / 2}] [expr {$y_q + $cut / 2}]
square mcon $x_drop $y_mid
square via1 $x_drop $y_mid $via
rect m1 [expr {$x_drop - $via / 2 - $m1_encl}] [expr {$y_mid - $via / 2}] [expr {$x_drop + $via / 2 + $m1_encl}] [expr {$y_mid + $via / 2}]
set x_qin [mirror $x_gate]
rect li [expr {$x_qin - $cut / 2}] [expr {$y_gcut - $cut / 2 - $li_end}] [expr {$x_qin + $cut / 2}] [expr {$y_gcut + $cut / 2 + $li_end}]
square mcon $x_qin $y_gcut

# With a narrow PG the WBLB column comes within met2 spacing of the Q drop.
# The via then moves towards the axis and met1 bridges it to the contact.
set x_qvia [expr {$x_qin - max(0, $m2_space + $via - ($x_gate - $x_bl))}]
square via1 $x_qvia $y_gcut $via
rect m1 [expr {$x_qvia - $via / 2 - $m1_encl}] [expr {$y_gcut - $via / 2}] [expr {$x_qin + $via / 2 + $m1_encl}] [expr {$y_gcut + $via / 2}]
rect m2 [expr {$x_drop - $via / 2 - $m1_encl}] [expr {$y_mid - $via / 2}] [expr {$x_qvia + $via / 2}] [expr {$y_mid + $via / 2}]
rect m2 [expr {$x_qvia - $via / 2}] [expr {$y_gcut - $via / 2 - $m1_encl}] [expr {$x_qvia + $via / 2}] [expr {$y_mid + $via / 2}]

# QB: drop down the right gap, along the PU gate row to the left input contact
set x_qbdrop [mirror $x_drop]
rect li [expr {$x_qbdrop - $cut / 2}] [expr {$y_pu - $cut / 2}] [expr {$x_qbdrop + $cut / 2}] [expr {$y_q + $cut / 2}]
rect li [expr {$x_gate - $cut / 2 - $li_end}] [expr {$y_pu - $cut / 2}] [expr {$x_qbdrop + $cut / 2}] [expr {$y_pu + $cut / 2}]
rect li [expr {$x_gate - $cut / 2 - $li_end}] [expr {$y_gcut - $cut / 2}] [expr {$x_gate + $cut / 2 + $li_end}] [expr {$y_pu + $cut / 2}]

# QB met1 strap over the PU gate row, to match the wiring C of Q
set x_qbs1 [expr {$x_gate - $cut / 2 - $li_end + $cut / 2}]
set x_qbs2 [grid [expr {($x_pvdd + $axis) / 2}]]
foreach x [list $x_qbs1 $x_qbs2] {
    square mcon $x $y_pu
    rect m1 [expr {$x - $cut / 2 - $m1_encl}] [expr {$y_pu - $cut / 2 - $m1_encl_end}] [expr {$x + $cut / 2 + $m1_encl}] [expr {$y_pu + $cut / 2 + $m1_encl_end}]
}
rect m1 $x_qbs1 [expr {$y_pu - $m1_width / 2}] $x_qbs2 [expr {$y_pu + $m1_width / 2}]

# XL: contact on the right p strip, met1 to the read driver gate
set x_xl [mirror $x_pvdd]
square pdc $x_xl $y_mid
rect li [expr {$x_xl - $cut / 2 - $li_end}] [expr {$y_mid - $cut / 2}] [expr {$x_xl + $cut / 2 + $li_end}] [expr {$y_mid + $cut / 2}]
square mcon $x_xl $y_mid

# read stack: RD (XL) below, RA (RWL) above
set x_nout_r [mirror $x_nout]
set x_xlcut  [expr {$x_nout_r + $endcap + $poly_space + $pc_encl + $cut / 2}]
set x_rs     [expr {$x_nout_r + $read_gap}]
set w_rs     [expr {max($wra, $wrd)}]
set x_rvss   [expr {$x_rs + [half $wrd]}]
set x_rbl    [expr {$x_rs + [half $wra]}]
rect ndiff $x_rs $y_nbot [expr {$x_rs + $wrd}] $y_rstep
rect ndiff $x_rs $y_rstep [expr {$x_rs + $wra}] $y_ntop
rect poly [expr {$x_xlcut - $cut / 2 - $pc_encl}] [expr {$y_core - $lrd / 2}] [expr {$x_rs + $wrd + $endcap}] [expr {$y_core + $lrd / 2}]
rect poly [expr {$x_xlcut - $cut / 2 - $pc_encl}] [expr {$y_mid - $cut / 2 - $pc_encl_end}] [expr {$x_xlcut + $cut / 2 + $pc_encl}] [expr {$y_core + $lrd / 2}]
rect nfet $x_rs [expr {$y_core - $lrd / 2}] [expr {$x_rs + $wrd}] [expr {$y_core + $lrd / 2}]
square pc $x_xlcut $y_mid
rect li [expr {$x_xlcut - $cut / 2 - $li_end}] [expr {$y_mid - $cut / 2}] [expr {$x_xlcut + $cut / 2 + $li_end}] [expr {$y_mid + $cut / 2}]
square mcon $x_xlcut $y_mid
rect m1 [expr {$x_xl - $cut / 2 - $m1_encl_end}] [expr {$y_mid - $m1_width / 2}] [expr {$x_xlcut + $cut / 2 + $m1_encl_end}] [expr {$y_mid + $m1_width / 2}]
rect m1 [expr {$x_xl - $cut / 2 - $m1_encl_end}] [expr {$y_mid - $cut / 2 - $m1_encl}] [expr {$x_xl + $cut / 2 + $m1_encl_end}] [expr {$y_mid + $cut / 2 + $m1_encl}]
rect m1 [expr {$x_xlcut - $cut / 2 - $m1_encl_end}] [expr {$y_mid - $cut / 2 - $m1_encl}] [expr {$x_xlcut + $cut / 2 + $m1_encl_end}] [expr {$y_mid + $cut / 2 + $m1_encl}]

set x_rwl [expr {$x_rs + $w_rs + $pc_diff + $cut / 2}]
rect poly [expr {$x_rs - $endcap}] [expr {$y_word - $lra / 2}] [expr {$x_rwl + $cut / 2 + $pc_encl_end}] [expr {$y_word + $lra / 2}]
rect poly [expr {$x_rwl - $cut / 2 - $pc_encl_end}] [expr {$y_rwl - $cut / 2 - $pc_encl}] [expr {$x_rwl + $cut / 2 + $pc_encl_end}] [expr {$y_word + $lra / 2}]
rect nfet $x_rs [expr {$y_word - $lra / 2}] [expr {$x_rs + $wra}] [expr {$y_word + $lra / 2}]
square pc $x_rwl $y_rwl
rect li [expr {$x_rwl - $cut / 2}] [expr {$y_rwl - $cut / 2 - $li_end}] [expr {$x_rwl + $cut / 2}] [expr {$y_rwl + $cut / 2 + $li_end}]
square mcon $x_rwl $y_rwl

square ndc $x_rvss $y_mid
rect li [expr {$x_rvss - $cut / 2}] [expr {$y_mid - $cut / 2 - $li_end}] [expr {$x_rvss + $cut / 2}] [expr {$y_core + $cut / 2}]
square mcon $x_rvss $y_core
square ndc $x_rbl $y_bl
rect li [expr {$x_rbl - $cut / 2 - $li_end}] [expr {$y_bl - $cut / 2}] [expr {$x_rbl + $cut / 2 + $li_end}] [expr {$y_bl + $cut / 2}]
square mcon $x_rbl $y_bl
square via1 $x_rbl $y_bl $via
rect m1 [expr {$x_rbl - $via / 2 - $m1_encl}] [expr {$y_bl - $via / 2}] [expr {$x_rbl + $via / 2 + $m1_encl}] [expr {$y_bl + $via / 2}]
rect m2 [expr {$x_rbl - $via / 2}] 0 [expr {$x_rbl + $via / 2}] $y_top

set x_right [expr {$x_rwl + $cut / 2 + $npc_grow}]

# met1 tracks across the cell
rect m1 0 0 $x_right [expr {$y_vdd - $cut / 2}]
rect m1 0 [expr {$y_core - $m1_width / 2}] $x_right [expr {$y_core + $m1_width / 2}]
foreach x [list [expr {$x_tap + $tap_width / 2}] $x_nvss $axis [mirror $x_nvss] $x_rvss] {
    rect m1 [expr {$x - $cut / 2 - $m1_encl_end}] [expr {$y_core - $track_pad}] [expr {$x + $cut / 2 + $m1_encl_end}] [expr {$y_core + $track_pad}]
}
rect m1 0 [expr {$y_rwl - $m1_width / 2}] $x_right [expr {$y_rwl + $m1_width / 2}]
rect m1 [expr {$x_rwl - $cut / 2 - $m1_encl_end}] [expr {$y_rwl - $track_pad}] [expr {$x_rwl + $cut / 2 + $m1_encl_end}] [expr {$y_rwl + $track_pad}]
rect m1 0 [expr {$y_word - $m1_width / 2}] $x_right [expr {$y_word + $m1_width / 2}]
rect m1 [expr {$axis - $cut / 2 - $m1_encl_end}] [expr {$y_word - $track_pad}] [expr {$axis + $cut / 2 + $m1_encl_end}] [expr {$y_word + $track_pad}]

# ports, then probes
pin WL   m1 [expr {$x_right / 2 + 0.6}] $y_word 1
pin RWL  m1 [expr {$x_right / 2}] $y_rwl 2
pin WBL  m2 $x_bl [expr {$y_top / 2}] 3
pin WBLB m2 [mirror $x_bl] [expr {$y_top / 2}] 4
pin RBL  m2 $x_rbl [expr {$y_top / 2}] 5
pin VDD  m1 [expr {$x_right / 2}] [expr {($y_vdd - $cut / 2) / 2}] 6
pin VSS  m1 [expr {$x_right / 2 + 0.6}] $y_core 7
pin Q    m1 $x_drop $y_mid 8
pin QB   m1 $x_qbs2 $y_pu 9
pin XL   m1 [expr {($x_xl + $x_xlcut) / 2}] $y_mid 10

# outline, the area's second figure
puts [format "outline_um2 = %.4f" [expr {$x_right * $y_top}]]

# abstract for the column and array scripts, beside the GDS
set abstract [open [file rootname $gdsfile].abstract w]
puts $abstract "# generated by layout/ppn10t.tcl: outline, rails, word line tracks, bitlines and probes, um"
foreach {key value} [list width $x_right height $y_top vdd_top [expr {$y_vdd - $cut / 2}] \
        vss $y_core rwl $y_rwl wl $y_word track $m1_width \
        wbl $x_bl wblb [mirror $x_bl] rbl $x_rbl bitline $via \
        q_x $x_drop q_y $y_mid qb_x $x_qbs2 qb_y $y_pu] {
    puts $abstract "$key [grid $value]"
}
close $abstract

# write GDS
file mkdir [file dirname $gdsfile]
gds write $gdsfile
quit -noprompt
