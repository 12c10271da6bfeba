# trimmed model files against the kit's whole library, at every corner,
# nominal and one mismatch sample; runs ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root habsize]
package require habsize::models
package require habsize::run
package require habsize::pool

set out [file join $root build models_check]
file delete -force $out
set library [::habsize::models::library]

# LVT inverter switching point and an nfet_01v8 current
set circuit {
.option seed=5
.temp 27
Vdd vdd 0 1.2
Vin in 0 0.6
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
Xn out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Vd d 0 1.2
Xr d d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
dc vin 0 1.2 1e-3
meas dc vm find v(in) when v(out)=v(in)
op
let idr = -i(vd)
print idr
.endc
.end
}

proc deck {folder models} {
    global circuit
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* habsize model check\n$models$circuit"
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $::habsize::run::init \n]
    close $channel
    set script [file join $folder run.sh]
    set channel [open $script w]
    puts $channel "cd '$folder' && SPICE_USERINIT_DIR='$folder' ngspice -b run.sp > run.log 2>&1 < /dev/null"
    close $channel
    return [dict create folder $folder script $script finish ::habsize::run::figures]
}

# the printed lines of vm and idr, as ngspice wrote them
proc printed {folder} {
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    return [regexp -all -inline -line {^(?:vm|idr)\s*=.*$} $text]
}

set jobs {}
set cases {}
foreach corner $::habsize::models::corners {
    foreach mismatch {0 1} {
        set section [::habsize::models::section $corner $mismatch]
        set trimmed [::habsize::models::file_of $corner $mismatch]
        lappend jobs [deck [file join $out $section whole] ".lib \"$library\" $section"]
        lappend jobs [deck [file join $out $section trimmed] ".include \"$trimmed\""]
        lappend cases $section
    }
}
::habsize::pool::run $jobs [::habsize::pool::width {}] "models check"

foreach section $cases {
    test models-$section "trimmed $section prints what the whole library prints" -body {
        set whole [printed [file join $out $section whole]]
        set trimmed [printed [file join $out $section trimmed]]
        puts "$section: whole {$whole} trimmed {$trimmed}"
        list [llength $whole] [expr {$whole eq $trimmed}]
    } -result {2 1}
}

# mismatch acts, so the samples above are samples
test models-mismatch-acts {tt_mm seed 5 differs from tt} -body {
    expr {[printed [file join $out tt whole]] ne [printed [file join $out tt_mm whole]]}
} -result 1

cleanupTests
