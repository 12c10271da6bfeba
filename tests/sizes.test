# size file reader

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sizes]
set reader [file join $root habsize sizes.tcl]
source $reader

# errorcode and message, with the case folder left out
proc failure {name {cell ppn10t}} {
    global cases
    if {![catch {::habsize::sizes::read [file join $cases $name] $cell} message options]} {
        return accepted
    }
    return [list [dict get $options -errorcode] [string map [list $cases/ {}] $message]]
}

# exit status and output of script mode
proc script {args} {
    global reader cases
    set channel [open |[list [info nameofexecutable] $reader {*}$args 2>@1] r]
    set output [string trimright [read $channel]]
    set status [catch {close $channel} message options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status [string map [list $cases/ {}] $output]]
}

# accepted files
test sizes-read-committed {sizes/ppn10t.param reads as ppn10t} -body {
    set sizes [::habsize::sizes::read [file join $root sizes ppn10t.param]]
    list [dict keys $sizes] [string is double -strict [dict get $sizes wpg]]
} -result {{wpd lpd wpu lpu wpx lpx wpg lpg wra lra wrd lrd} 1}

test sizes-read-lvt-l-0p35 {low-threshold L of 0.35 passes} -body {
    ::habsize::sizes::read [file join $cases lvt_l_0p35.param] ppn10t
} -result {wpd 0.84 lpd 0.35 wpu 0.42 lpu 0.35 wpx 0.84 lpx 0.35 wpg 0.63 lpg 0.35 wra 0.42 lra 0.15 wrd 0.42 lrd 0.15}

test sizes-read-nlvt-w-0p42 {nfet_01v8_lvt W of 0.42 passes, one line} -body {
    set sizes [::habsize::sizes::read [file join $cases nlvt_w_0p42.param] ppn10t]
    list [dict get $sizes wpd] [dict get $sizes wpg] [dict size $sizes]
} -result {0.42 0.42 12}

test sizes-read-sram6t {cell from the file name} -body {
    ::habsize::sizes::read [file join $cases sram6t.param]
} -result {wpd 0.84 lpd 0.35 wpu 0.42 lpu 0.35 wpg 0.63 lpg 0.35}

test sizes-read-double {values are doubles} -body {
    set sizes [::habsize::sizes::read [file join $cases lvt_l_0p35.param] ppn10t]
    string is double -strict [dict get $sizes wpd]
} -result 1

# device limits
test sizes-reject-lvt-l-0p34 {nfet_01v8_lvt L of 0.34} -body {
    failure lvt_l_0p34.param
} -result {{HABSIZE SIZES} {lvt_l_0p34.param:2: lpd 0.34 um is below 0.35 um, the shortest low-threshold length allowed}}

test sizes-reject-plvt-l-0p34 {pfet_01v8_lvt L of 0.34} -body {
    failure plvt_l_0p34.param
} -result {{HABSIZE SIZES} {plvt_l_0p34.param:4: lpx 0.34 um is below 0.35 um, the shortest low-threshold length allowed}}

test sizes-reject-nlvt-w-0p41 {nfet_01v8_lvt W of 0.41} -body {
    failure nlvt_w_0p41.param
} -result {{HABSIZE SIZES} {nlvt_w_0p41.param:5: wpg 0.41 um is below 0.42 um, where the kit has no model}}

test sizes-reject-plvt-w-0p41 {pfet_01v8_lvt W of 0.41} -body {
    failure plvt_w_0p41.param
} -result {{HABSIZE SIZES} {plvt_w_0p41.param:3: wpu 0.41 um is below 0.42 um, where the kit has no model}}

test sizes-reject-kit-l-0p14 {nfet_01v8 L of 0.14} -body {
    failure kit_l_0p14.param
} -result {{HABSIZE SIZES} {kit_l_0p14.param:6: lra 0.14 um is below 0.15 um, the kit minimum for nfet_01v8}}

test sizes-reject-kit-w-0p41 {nfet_01v8 W of 0.41} -body {
    failure kit_w_0p41.param
} -result {{HABSIZE SIZES} {kit_w_0p41.param:7: wrd 0.41 um is below 0.42 um, where the kit has no model}}

# malformed files
test sizes-reject-garbled-line {pair without .param} -body {
    failure garbled_line.param
} -result {{HABSIZE SIZES} {garbled_line.param:3: garbled line}}

test sizes-reject-garbled-unit {unit suffix} -body {
    failure garbled_unit.param
} -result {{HABSIZE SIZES} {garbled_unit.param:4: garbled line, lpx=0.35u is not a positive number}}

test sizes-reject-garbled-zero {zero width} -body {
    failure garbled_zero.param
} -result {{HABSIZE SIZES} {garbled_zero.param:2: garbled line, wpd=0 is not a positive number}}

test sizes-reject-garbled-comment {trailing comment} -body {
    failure garbled_comment.param
} -result {{HABSIZE SIZES} {garbled_comment.param:3: garbled line, ; is not name=value}}

test sizes-reject-missing {missing parameter} -body {
    failure missing_parameter.param
} -result {{HABSIZE SIZES} {missing_parameter.param: missing parameter lrd}}

test sizes-reject-unknown {unknown parameter} -body {
    failure unknown_parameter.param
} -result {{HABSIZE SIZES} {unknown_parameter.param:8: unknown parameter wpz}}

test sizes-reject-repeated {repeated parameter} -body {
    failure repeated_parameter.param
} -result {{HABSIZE SIZES} {repeated_parameter.param:8: repeated parameter wpd, first on line 2}}

test sizes-reject-other-cell {ppn10t parameter in a 6T file} -body {
    failure lvt_l_0p35.param sram6t
} -result {{HABSIZE SIZES} {lvt_l_0p35.param:5: unknown parameter wpx}}

test sizes-reject-no-file {file that does not exist} -body {
    failure no_such_file.param
} -result {{HABSIZE SIZES} {no_such_file.param: cannot read: no such file or directory}}

test sizes-reject-cell {unknown cell} -body {
    failure lvt_l_0p35.param ppn12t
} -result {{HABSIZE SIZES} {lvt_l_0p35.param: unknown cell ppn12t}}

test sizes-reject-cell-from-name {cell from a case file name} -body {
    failure lvt_l_0p35.param {}
} -result {{HABSIZE SIZES} {lvt_l_0p35.param: unknown cell lvt_l_0p35}}

# device table
test sizes-device {kit device names} -body {
    lmap pair {pd pu px pg ra rd} {::habsize::sizes::device ppn10t $pair}
} -result {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8}

test sizes-device-unknown {pair the cell lacks} -body {
    ::habsize::sizes::device sram6t px
} -returnCodes error -result {unknown device pair px of sram6t}

test sizes-params {parameter order} -body {
    list [::habsize::sizes::params ppn10t] [::habsize::sizes::params sram6t]
} -result {{wpd lpd wpu lpu wpx lpx wpg lpg wra lra wrd lrd} {wpd lpd wpu lpu wpg lpg}}

test sizes-package {package version} -body {
    package present habsize::sizes
} -result 0.1

# script mode
test sizes-script-accept {exit 0 and name value lines} -body {
    script [file join $cases lvt_l_0p35.param] ppn10t
} -result {0 {wpd 0.84
lpd 0.35
wpu 0.42
lpu 0.35
wpx 0.84
lpx 0.35
wpg 0.63
lpg 0.35
wra 0.42
lra 0.15
wrd 0.42
lrd 0.15}}

test sizes-script-cell {cell argument} -body {
    script [file join $cases sram6t.param] sram6t
} -result {0 {wpd 0.84
lpd 0.35
wpu 0.42
lpu 0.35
wpg 0.63
lpg 0.35}}

test sizes-script-reject {exit 1 and the error} -body {
    script [file join $cases lvt_l_0p34.param] ppn10t
} -result {1 {lvt_l_0p34.param:2: lpd 0.34 um is below 0.35 um, the shortest low-threshold length allowed}}

test sizes-script-missing {exit 1 for a missing file} -body {
    script [file join $cases ppn10t.param]
} -result {1 {ppn10t.param: cannot read: no such file or directory}}

test sizes-script-usage {exit 1 without a file} -body {
    lindex [script] 0
} -result 1

cleanupTests
