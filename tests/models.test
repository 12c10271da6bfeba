# model cache: trimmed files written once, checked, and written again when damaged

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root habsize]
package require habsize::models

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] habsize-models-[pid]]
file delete -force $scratch
file mkdir $scratch
set env(XDG_CACHE_HOME) $scratch
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
    set env(PDK_ROOT) /opt/pdk
}
testConstraint kit [file readable [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]
set folder [file join $scratch habsize models]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [dict get $options -errorcode] [string map [list $::scratch/ {}] $message]]
}

proc slurp {file} {
    set channel [open $file r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# a damaged file, met by a later command, which checks each file anew
proc spit {file text} {
    set channel [open $file w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    set ::habsize::models::ready {}
}

# a cache file of tt, its time set back so that a rewrite shows
proc fresh {} {
    set file [::habsize::models::file_of tt 0]
    file mtime $file 1000000000
    return $file
}

test models-cache-write {the first call writes the file of the section} -constraints kit -body {
    set file [::habsize::models::file_of tt 0]
    list [string map [list $scratch/ {}] $file] [::habsize::models::check $file tt 0] \
        [expr {[slurp $file] eq [::habsize::models::build tt 0]}]
} -result {habsize/models/tt.spice {} 1}

test models-cache-mismatch {the mismatch section has a file of its own} -constraints kit -body {
    set file [::habsize::models::file_of ss 1]
    list [file tail $file] [lindex [split [slurp $file] \n] 0]
} -match glob -result {ss_mm.spice {* habsize models: section ss_mm of */sky130.lib.spice}}

test models-cache-devices {three subcircuits, the cells' own device types} -constraints kit -body {
    set text [slurp [::habsize::models::file_of tt 0]]
    lsort [lmap {line name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $text] {set name}]
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}

test models-cache-reuse {a second call leaves a good file alone} -constraints kit -body {
    set file [fresh]
    set before [slurp $file]
    set again [::habsize::models::file_of tt 0]
    list [expr {$again eq $file}] [file mtime $file] [expr {[slurp $file] eq $before}]
} -result {1 1000000000 1}

test models-cache-cut-short {the last 100 bytes cut off: found, then written again} -constraints kit -body {
    set file [fresh]
    set text [slurp $file]
    spit $file [string range $text 0 end-100]
    set problem [::habsize::models::check $file tt 0]
    ::habsize::models::file_of tt 0
    list $problem [expr {[file mtime $file] != 1000000000}] [expr {[slurp $file] eq [::habsize::models::build tt 0]}]
} -match glob -output {habsize: model cache */tt.spice: no end line, cut short; written again*} -result {{no end line, cut short} 1 1}

test models-cache-no-newline {only the last newline missing} -constraints kit -body {
    set file [fresh]
    spit $file [string range [slurp $file] 0 end-1]
    set problem [::habsize::models::check $file tt 0]
    ::habsize::models::file_of tt 0
    list $problem [expr {[slurp $file] eq [::habsize::models::build tt 0]}]
} -match glob -output {*no end line, cut short; written again*} -result {{no end line, cut short} 1}

test models-cache-garbled {one character changed in the middle} -constraints kit -body {
    set file [fresh]
    set text [slurp $file]
    set middle [expr {[string length $text] / 2}]
    set other [expr {[string index $text $middle] eq "7" ? "8" : "7"}]
    spit $file [string replace $text $middle $middle $other]
    set problem [::habsize::models::check $file tt 0]
    ::habsize::models::file_of tt 0
    list $problem [expr {[file mtime $file] != 1000000000}] [expr {[slurp $file] eq [::habsize::models::build tt 0]}]
} -match glob -output {habsize: model cache */tt.spice: sha256 differs, garbled; written again*} -result {{sha256 differs, garbled} 1 1}

test models-cache-other-section {the file of ss under the name of tt} -constraints kit -body {
    set file [fresh]
    spit $file [slurp [::habsize::models::file_of ss 0]]
    set problem [::habsize::models::check $file tt 0]
    ::habsize::models::file_of tt 0
    list $problem [expr {[slurp $file] eq [::habsize::models::build tt 0]}]
} -match glob -output {*made for another section or other devices; written again*} -result {{made for another section or other devices} 1}

# a kit file of another size, with the sha256 made to fit
test models-cache-kit-changed {a source stamp that no longer fits the kit} -constraints kit -body {
    set file [fresh]
    set text [slurp $file]
    regexp -line {^\* source (\S+) (\d+) (\d+)$} $text line source size mtime
    set body [string range $text 0 [string last "\n$::habsize::models::end " $text]]
    set body [string map [list $line "* source $source [expr {$size + 1}] $mtime"] $body]
    spit $file "$body$::habsize::models::end [::habsize::models::sha256 $body]\n"
    set problem [::habsize::models::check $file tt 0]
    ::habsize::models::file_of tt 0
    list [string map [list $source SOURCE] $problem] [expr {[slurp $file] eq [::habsize::models::build tt 0]}]
} -match glob -output {*kit file * changed; written again*} -result {{kit file SOURCE changed} 1}

test models-cache-missing {check of a file not yet written} -body {
    ::habsize::models::check [file join $folder nosuch.spice] tt 0
} -result missing

test models-cache-unknown-corner {a corner the kit has no section of, nothing written} -body {
    list [failure {::habsize::models::file_of xx 0}] [file exists [file join $folder xx.spice]] \
        [failure {::habsize::models::file_of xx 1}]
} -result {{{HABSIZE MODELS} {unknown corner xx; corners: tt, ss, ff, sf, fs}} 0 {{HABSIZE MODELS} {unknown corner xx; corners: tt, ss, ff, sf, fs}}}

test models-cache-no-kit {PDK_ROOT unset, and pointing at no kit} -body {
    set saved $env(PDK_ROOT)
    try {
        unset env(PDK_ROOT)
        set unset [failure {::habsize::models::build ff 0}]
        set env(PDK_ROOT) [file join $scratch nokit]
        set wrong [failure {::habsize::models::build ff 0}]
    } finally {
        set env(PDK_ROOT) $saved
    }
    list $unset $wrong
} -result {{{HABSIZE MODELS} {PDK_ROOT is not set}} {{HABSIZE MODELS} {nokit/sky130A/libs.tech/combined/sky130.lib.spice: no kit library; is PDK_ROOT right?}}}

test models-cache-once {a command checks each file once, not at every run} -constraints kit -body {
    set ::habsize::models::ready {}
    ::habsize::models::file_of tt 0
    ::habsize::models::file_of tt 0
    string map [list $scratch/ {}] [dict keys $::habsize::models::ready]
} -result {habsize/models/tt.spice}

file delete -force $scratch

cleanupTests
