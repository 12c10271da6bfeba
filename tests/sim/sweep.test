# one sweep point against signoff sim on the schematic, its area against
# the layout script's outline, and signoff's drc verdict on two points that
# break li.5 and met1.2 beside one that is clean; runs ngspice, xschem, magic
# and signoff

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

# the committed sizes (lpu 0.35) and lpu 0.50, where the left input's poly
# contact leaves its li stub (R24)
set lpu [lindex [regexp -inline {lpu=(\S+)} [slurp sizes/ppn10t.param]] 1]
exec tclsh bin/habsize sweep ppn10t -vary [list lpu $lpu:0.50:[expr {0.50 - $lpu}]] -corners tt \
    -benches write_trip -j 2 -out [file join $out runs] > [file join $out sweep.out] 2>@1

# row K (from 1) of a sweep table, as column -> value
proc row {file k} {
    set lines [split [slurp $file] \n]
    set header [::csv::split [lindex $lines 0]]
    dict create {*}[join [lmap name $header value [::csv::split [lindex $lines $k]] {list $name $value}]]
}
set point [row [file join $out runs sweep-1.csv] 1]
set second [row [file join $out runs sweep-1.csv] 2]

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

test sweep-drc-li5 {lpu 0.35 clean, lpu 0.50 not clean by li.5, named in the .md} -body {
    set md [slurp [file join $out runs sweep-1.md]]
    list $lpu [dict get $point ppn10t.drc] [dict get $second lpu] [dict get $second ppn10t.drc] \
        [regexp -line {^\| 2 \| lpu=0.5 \| [0-9.]+ \| li\.5 \(KLayout [0-9]+, Magic [0-9]+\) \|$} $md]
} -result {0.35 clean 0.5 {not clean: li.5} 1}

# PU 0.50 with PX 0.64, inside a range whose corners are clean (R27)
exec tclsh bin/habsize sweep ppn10t -vary {wpu 0.50:0.50:0.05 wpx 0.64:0.64:0.05} -corners tt \
    -benches write_trip -j 2 -out [file join $out strap] > [file join $out strap.out] 2>@1

test sweep-drc-met1 {PU 0.50 and PX 0.64 not clean by met1.2 at the QB strap} -body {
    set strap [row [file join $out strap sweep-1.csv] 1]
    list [dict get $strap wpu] [dict get $strap wpx] [dict get $strap ppn10t.drc]
} -result {0.5 0.64 {not clean: m1.2 met1.2}}

cleanupTests
