# Read and write times of the pattern bench, a table of its runs.
#   tclsh runs/pattern_timing.tcl -out DIR ?-schematic? ?-tran LINE? ?-corners LIST? ?-deck DECK?
# The deck's control section is replaced by measures, and each corner is one
# signoff sim, three at a time.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc usage {} {
    puts stderr "usage: tclsh runs/pattern_timing.tcl -out DIR ?-schematic? ?-tran LINE? ?-corners LIST? ?-deck DECK?"
    exit 1
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# options
set out {}
set schematic 0
set tran {}
set corners {tt ss ff sf fs}
set source build/benches/pattern.spice
while {[llength $argv]} {
    set argv [lassign $argv option]
    switch -- $option {
        -out { set argv [lassign $argv out] }
        -schematic { set schematic 1 }
        -tran { set argv [lassign $argv tran] }
        -corners { set argv [lassign $argv corners] }
        -deck { set argv [lassign $argv source] }
        default { usage }
    }
}
if {$out eq {}} {
    usage
}
file delete -force $out
file mkdir $out

# schedule and transient of the built deck
set deck [slurp $source]
if {![regexp -line {^\s*let sample = \(\$cycle \+ 1\) \* (\S+) - (\S+)$} $deck -> cycle edge]} {
    error "$source: no sampling time found"
}
if {$tran eq {}} {
    if {![regexp -line {^\s*(tran .*)$} $deck -> tran]} {
        error "$source: no tran line"
    }
}

set control [string map [list @cycle $cycle @edge $edge @tran $tran] {.control
set num_threads=1
foreach volts 1.2 0.9
  if $volts < 1
    alterparam vdd=$volts
    reset
  end
  set supply = $&@vsupply[dc]
  @tran
  let half = $supply / 2
  let tread = 0
  let twrite = 0
  let high0 = 0
  let low1 = $supply
  let lateread = 0
  let latewrite = 0

  * reads: RBL crossing in the access phase, RBL at the sample
  foreach cycle 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let rise = $cycle * @cycle + @cycle / 2 + @edge / 2
    let sample = ($cycle + 1) * @cycle - @edge
    let row = ($cycle - 1) % 8
    let inverse = floor(($cycle - 1) / 8)
    foreach column 0 1 2 3 4 5 6 7
      let written = (row + $column + inverse) % 2
      meas tran level find v(rbl$column) at=$&sample > /dev/null
      if written > 0.5
        let low1 = min(low1, level)
      else
        let high0 = max(high0, level)
        let fall = -1
        meas tran fall when v(rbl$column)=$&half fall=1 td=$&rise > /dev/null
        if fall < 0 | fall > sample
          let lateread = lateread + 1
        else
          let tread = max(tread, fall - rise)
        end
      end
    end
  end

  * writes of the inverse, each of which flips its cell
  foreach row 0 1 2 3 4 5 6 7
    let rise = ($row + 8) * @cycle + @cycle / 2 + @edge / 2
    let sample = ($row + 9) * @cycle - @edge
    foreach column 0 1 2 3 4 5 6 7
      let flip = -1
      meas tran flip when v(xdut.q{$row}_$column)=$&half cross=1 td=$&rise > /dev/null
      if flip < 0 | flip > sample
        let latewrite = latewrite + 1
      else
        let twrite = max(twrite, flip - rise)
      end
    end
  end

  let tread = tread * 1e9
  let twrite = twrite * 1e9
  let high0 = high0 * 1000
  let low1 = low1 * 1000
  echo timing at $supply V
  print tread twrite high0 low1 lateread latewrite
end
.endc}]

if {![regsub {\.control\n.*\n\.endc} $deck [string map {\\ \\\\ & \\&} $control] deck]} {
    error "$source: no control section"
}
spit [file join $out pattern_timing.spice] $deck

set config {kind = "analog"
kit = "sky130"
}
foreach corner {tt ss ff sf fs} {
    append config "\[\[corner\]\]\nname = \"$corner\"\nprocess = \"$corner\"\nvdd = 1.2\ntemp = 27\n"
}
append config [string map [list @deck [file join $out pattern_timing.spice]] {[[cell]]
name = "ppn10t"
layout = "build/layout/ppn10t.gds"
schematic = "build/netlist/ppn10t.spice"
[[cell]]
name = "ppn10t_array8x8"
layout = "build/layout/ppn10t_array8x8.gds"
schematic = "xschem/ppn10t_array8x8.spice"
[[bench]]
name = "pattern_timing"
deck = "@deck"
may_fail = ["fall", "flip"]
}]
spit [file join $out timing.toml] $config

# corners, three at a time
set running {}
set seconds [dict create]
proc start {corner} {
    global out schematic running
    set command [list signoff sim [file join $out timing.toml] pattern_timing --corner $corner -j 1 \
        --out [file join $out $corner]]
    if {$schematic} {
        lappend command --schematic
    }
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $corner $channel [clock milliseconds]]
    lappend running $corner
}
proc finish {corner channel began} {
    global running seconds done
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        puts stderr "$corner: $message"
    }
    dict set seconds $corner [expr {([clock milliseconds] - $began) / 1000.0}]
    set running [lsearch -all -inline -not -exact $running $corner]
    incr done
}
set queue $corners
set done 0
while {$done < [llength $corners]} {
    while {[llength $running] < 3 && [llength $queue]} {
        set queue [lassign $queue corner]
        start $corner
    }
    vwait done
}

# table from the run logs
puts "| Corner | Supply (V) | tread (ns) | twrite (ns) | RBL '0' at sample, highest (mV) | RBL '1' at sample, lowest (mV) | Late reads | Late writes | Run (s) |"
puts "|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set logs [glob -nocomplain [file join $out $corner spec pattern_timing * run.log]]
    if {[llength $logs] != 1} {
        puts "| $corner | no run log |  |  |  |  |  |  | [dict get $seconds $corner] |"
        continue
    }
    set text [slurp [lindex $logs 0]]
    set blocks [lrange [split [string map [list "timing at " \x01] $text] \x01] 1 end]
    if {[llength $blocks] != 2} {
        puts "| $corner | the run did not finish both supplies |  |  |  |  |  |  | [dict get $seconds $corner] |"
        continue
    }
    foreach block $blocks {
        set row [list [lindex $block 0]]
        foreach name {tread twrite high0 low1 lateread latewrite} {
            if {![regexp -line "^$name = (\\S+)" $block -> value]} {
                set value -
            } elseif {$name in {tread twrite}} {
                set value [format %.3f $value]
            } elseif {$name in {high0 low1}} {
                set value [format %.1f $value]
            } else {
                set value [format %.0f $value]
            }
            lappend row $value
        }
        puts "| $corner | [join $row { | }] | [dict get $seconds $corner] |"
    }
}
