# one bench run: its folder, deck and script, and the figures it printed
#
# A run deck is laid out as signoff lays out its own: a title, the models of
# one corner, the seed, temperature and supply, the cells, then the bench deck
# less its title. Here the models are the trimmed file of the cache.

package require Tcl 8.6
package require habsize::models
package require habsize::config

namespace eval ::habsize::run {
    # signoff's start-up file; without the HSPICE mode the same seed gives
    # other mismatch, so the same sample needs the same mode
    variable init {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
        "set numdgt=10"
        "set ngbehavior=hsa"
    }
    variable errors {
        {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)}
        {^\s*error:}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {Timestep too small}
        {no such command}
        {Unable to open}
        {^Undefined parameter}
        {could not find a valid modelname}
    }
    variable measure {^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc ::habsize::run::fail {message} {
    return -code error -level 1 -errorcode {HABSIZE RUN} $message
}

proc ::habsize::run::slurp {file} {
    if {[catch {open $file r} channel]} {
        fail "$file: cannot read"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc ::habsize::run::spit {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# a whole number of at least LEAST, typed in digits
proc ::habsize::run::whole {option text least} {
    if {![regexp {^[0-9]{1,9}$} $text] || [scan $text %d value] != 1 || $value < $least} {
        fail "$option $text is not a whole number of at least $least"
    }
    return $value
}

# -runs and -seed of mismatch samples: {runs seed}
proc ::habsize::run::samples {runs seed most} {
    set runs [whole -runs $runs 2]
    if {$runs > $most} {
        fail "-runs $runs is more than $most samples a corner"
    }
    set seed [whole -seed $seed 0]
    # ngspice takes a seed of 32 bits
    if {[::habsize::run::seed $seed [expr {$runs - 1}]] > 2147483647} {
        fail "-seed $seed gives seeds past 2147483647"
    }
    return [list $runs $seed]
}

# seed of sample k (from 0) of seed S
proc ::habsize::run::seed {base sample} {
    expr {$base * 10000 + $sample + 1}
}

# bench deck less its title; a deck that loads models of its own is refused
proc ::habsize::run::body {deck} {
    set lines [lrange [split [string trimright [slurp $deck]] \n] 1 end]
    foreach line $lines {
        set first [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$first in {.lib .include .inc}} {
            fail "$deck: the deck loads files of its own ($line)"
        }
    }
    set last [string tolower [string trim [lindex $lines end]]]
    if {$last ne ".end"} {
        fail "$deck: no .end at the end, cut short?"
    }
    return [join [lrange $lines 0 end-1] \n]
}

# a run folder: run.sp, cells.spice, .spiceinit and run.sh
# spec: bench deck post corner (a corner entry) seed mismatch cells title
proc ::habsize::run::prepare {root folder spec} {
    variable init
    dict with spec {}

    file delete -force $folder
    file mkdir $folder
    set models [::habsize::models::file_of [dict get $corner process] $mismatch]
    set lines [list "* $title" \
        ".include \"$models\"" \
        ".option seed=$seed" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include cells.spice" \
        [body [file join $root $deck]] \
        ".end"]
    spit [file join $folder run.sp] [join $lines \n]\n
    file copy $cells [file join $folder cells.spice]
    spit [file join $folder .spiceinit] [join $init \n]\n

    # ngspice in the folder, then the bench's post script from the root
    set folder [file normalize $folder]
    set script [list "#!/bin/sh" "# $title" "cd [shell $folder] || exit 1" \
        "SPICE_USERINIT_DIR=[shell $folder] ngspice -b run.sp > run.log 2>&1 < /dev/null || exit 1"]
    if {$post ne {}} {
        lappend script "cd [shell $root] || exit 1" \
            "SIGNOFF_DIR=[shell $folder] SIGNOFF_CORNER=[dict get $corner name] SIGNOFF_PROCESS=[dict get $corner process] SIGNOFF_VDD=[dict get $corner vdd] SIGNOFF_TEMP=[dict get $corner temp] SIGNOFF_SEED=$seed bash -e -o pipefail -c [shell $post] > [shell $folder/post.log] 2>&1 < /dev/null || exit 2"
    }
    spit [file join $folder run.sh] [join $script \n]\n
    return [file join $folder run.sh]
}

# quoted for sh
proc ::habsize::run::shell {text} {
    return "'[string map {' '\\''} $text]'"
}

# figures of a finished run, name -> value; any error, failed measure or
# unreadable figure fails, naming the folder. A measure that MAY_FAIL names
# may fail, and with FAILED keep a figure printed as failed is kept so.
proc ::habsize::run::figures {folder {may_fail {}} {failed fail}} {
    variable errors
    variable measure
    variable number

    set text [slurp [file join $folder run.log]]
    if {[file exists [file join $folder post.log]]} {
        append text \n [slurp [file join $folder post.log]]
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase $measure $line -> one two]} {
            if {"$one$two" ni $may_fail} {
                fail "$folder: measure $one$two failed"
            }
            continue
        }
        foreach pattern $errors {
            if {[regexp $pattern $line]} {
                fail "$folder: [string trim [string range $line 0 199]]"
            }
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(.*)$} $line -> name value rest]} {
            continue
        }
        set name [string tolower $name]
        if {$value eq "failed" && $failed ne "keep"} {
            fail "$folder: $name = failed"
        }
        if {![regexp "^(?:$number|failed)\$" $value] || [string trim $rest] ne {}} {
            fail "$folder: unreadable figure line: [string trim $line]"
        }
        if {$value ne "failed"} {
            set value [expr {double($value)}]
        }
        if {[dict exists $values $name] && [dict get $values $name] ne $value} {
            fail "$folder: $name printed twice, as [dict get $values $name] and $value"
        }
        dict set values $name $value
    }
    if {![dict size $values]} {
        fail "$folder: the run printed no figure"
    }
    return $values
}

# a pool job of one bench run
proc ::habsize::run::job {root folder spec} {
    set script [prepare $root $folder $spec]
    return [dict create folder [file normalize $folder] script $script finish ::habsize::run::figures]
}

# ----- shared by the commands

# configuration, corners and benches of a cell; checks the names asked for
# benches "all": of every row of the cell, "sampled": of its rows with samples
proc ::habsize::run::project {root cell corners benches} {
    set file signoff/$cell.toml
    if {![file exists [file join $root $file]]} {
        fail "unknown cell $cell: no $file"
    }
    set config [::habsize::config::read $root $file]
    set known [dict keys [dict get $config corners]]
    if {$corners eq "all"} {
        set corners $known
    }
    if {![llength $corners]} {
        fail "-corners names no corner; corners: [join $known {, }]"
    }
    foreach corner $corners {
        if {$corner ni $known} {
            fail "unknown corner $corner; corners: [join $known {, }]"
        }
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        fail "-corners names a corner twice"
    }
    set own [::habsize::config::cell_benches $config $cell]
    if {$benches eq "all"} {
        set benches $own
    } elseif {$benches eq "sampled"} {
        set benches [::habsize::config::cell_benches $config $cell 1]
        if {![llength $benches] && [llength $own]} {
            fail "no row of $cell is judged over samples; -benches names its benches: [join $own {, }]"
        }
    }
    if {![llength $benches]} {
        fail "no bench to run for $cell"
    }
    foreach bench $benches {
        if {$bench ni $own} {
            fail "unknown bench $bench of $cell; benches: [join $own {, }]"
        }
        set entry [dict get $config benches $bench]
        if {![dict exists $entry deck]} {
            fail "bench $bench has no deck, only a command, which habsize does not run"
        }
    }
    return [list $config $corners $benches]
}

# the run spec of a bench at a corner
proc ::habsize::run::spec {config bench corner seed mismatch cells title} {
    set entry [dict get $config benches $bench]
    set post {}
    if {[dict exists $entry post]} {
        set post [dict get $entry post]
    }
    return [dict create bench $bench deck [dict get $entry deck] post $post \
        corner [dict get $config corners $corner] seed $seed mismatch $mismatch \
        cells $cells title $title]
}

# tools on PATH and the views that the runs read
proc ::habsize::run::tools {root names} {
    global env
    foreach tool $names {
        if {[auto_execok $tool] eq {}} {
            fail "$tool is not on PATH"
        }
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
        fail "PDK_ROOT is not set"
    }
}

proc ::habsize::run::build {root} {
    if {[catch {exec make -C $root --no-print-directory -s netlists layout benches 2>@1} message]} {
        fail "make netlists layout benches failed: [string range $message end-400 end]"
    }
}

# figure columns: bench.figure in the order the benches and runs give them
proc ::habsize::run::columns {benches results} {
    set columns {}
    foreach bench $benches {
        set names {}
        foreach result $results {
            if {[dict get $result bench] ne $bench} {
                continue
            }
            set these [dict keys [dict get $result figures]]
            if {$names eq {}} {
                set names $these
                set first [dict get $result folder]
            } elseif {[lsort $these] ne [lsort $names]} {
                fail "[dict get $result folder] printed figures {$these}, $first printed {$names}"
            }
        }
        foreach name $names {
            lappend columns $bench.$name
        }
    }
    return $columns
}

# words of a braced list that a shell split, joined again: -corners {tt ss}
# typed unquoted reaches habsize as "{tt" and "ss}"
proc ::habsize::run::rejoin {arguments} {
    set joined {}
    set open {}
    foreach word $arguments {
        if {$open ne {}} {
            lappend open $word
            if {[string index $word end] eq "\}"} {
                lappend joined [string range [join $open " "] 1 end-1]
                set open {}
            }
        } elseif {[string index $word 0] eq "\{" && [string index $word end] ne "\}"} {
            set open [list $word]
        } elseif {[string index $word 0] eq "\{"} {
            lappend joined [string range $word 1 end-1]
        } else {
            lappend joined $word
        }
    }
    if {$open ne {}} {
        fail "unbalanced braces in [join $open { }]"
    }
    return $joined
}

# a command's own run folder, so that two commands never share one
proc ::habsize::run::workspace {root command} {
    set folder [file join $root build runs $command.[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# a finished command's folder, kept as build/runs/COMMAND; a failed one stays
# under its own name
proc ::habsize::run::settle {folder} {
    set kept [file rootname $folder]
    file delete -force $kept
    file rename $folder $kept
}

# the options as typed, for a record, braces kept around lists
proc ::habsize::run::typed {arguments} {
    lmap word [rejoin $arguments] {
        expr {[string match "* *" $word] ? "{$word}" : $word}
    }
}

proc ::habsize::run::range {count} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list $k
    }
    return $list
}

# number as a table holds it
proc ::habsize::run::figure {value} {
    format %.10g $value
}

package provide habsize::run 0.1
