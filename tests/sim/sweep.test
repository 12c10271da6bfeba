# one sweep point against signoff sim on the schematic, and its area
# against the layout script's outline; runs ngspice, xschem and magic

package require tcltest 2.5
package require csv
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set out [file join $root build sweep_check]
file delete -force $out
file mkdir $out

proc slurp {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# the committed sizes as a one-point grid
set wpg [lindex [regexp -inline {wpg=(\S+)} [slurp sizes/ppn10t.param]] 1]
exec tclsh bin/habsize sweep ppn10t -vary [list wpg $wpg:$wpg:0.21] -corners tt \
    -benches write_trip -j 2 -out [file join $out runs] > [file join $out sweep.out] 2>@1

set lines [split [slurp [file join $out runs sweep-1.csv]] \n]
set point [dict create {*}[join [lmap name [::csv::split [lindex $lines 0]] value [::csv::split [lindex $lines 1]] {list $name $value}]]]

exec signoff sim signoff/ppn10t.toml write_trip --corner tt --samples 0 --schematic \
    --out [file join $out signoff] > [file join $out signoff.out] 2>@1
set log [slurp [file join $out signoff spec write_trip tt run.log]]

test sweep-vtrip-as-signoff {a sweep point prints what signoff sim prints} -body {
    set theirs [lindex [regexp -inline -line {^vtrip\s*=\s*(\S+)} $log] 1]
    puts "vtrip: sweep [dict get $point write_trip.vtrip], signoff $theirs"
    expr {abs([dict get $point write_trip.vtrip] - $theirs) < 1e-6}
} -result 1

test sweep-area-outline {the point's area is the layout script's outline} -body {
    set outline [lindex [regexp -inline -line {^outline_um2 = (\S+)} [slurp build/runs/sweep/p1/layout.log]] 1]
    puts "area: sweep [dict get $point ppn10t.area_um2], outline $outline"
    expr {abs([dict get $point ppn10t.area_um2] - $outline) < 1e-4}
} -result 1

cleanupTests
