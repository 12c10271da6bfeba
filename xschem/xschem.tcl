# xschem in batch, for netlist.tcl and bench.tcl

# raw netlist of a schematic as {text file log}; fail is the caller's error proc
proc xschem_netlist {schematic folder name top_is_subckt} {
    global env

    file mkdir $folder
    set raw [file join $folder $name.xschem.spice]
    set log [file join $folder $name.xschem.log]
    file delete $raw $log

    # xschem can exit 1 without a netlist where HOME has no .xschem folder
    file mkdir [file join $env(HOME) .xschem]

    set setup [join [list {set undo_type memory} [list set top_is_subckt $top_is_subckt] \
        [list append XSCHEM_LIBRARY_PATH :[file normalize xschem]]] "; "]
    set command [list xschem -n -s -q -x \
        --rcfile $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
        --tcl $setup \
        -o [file normalize $folder] -N [file tail $raw] $schematic]
    if {[catch {exec {*}$command < /dev/null >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set message "exit [lindex $code 2]"
        }
        fail "$schematic: xschem failed ($message), see $log"
    }
    if {![file exists $raw]} {
        fail "$schematic: xschem wrote no netlist, see $log"
    }
    set channel [open $raw r]
    set text [read $channel]
    close $channel

    # xschem leaves out a device whose symbol it cannot find and still exits 0
    if {[regexp -line {^\*\s*(\S+).*IS MISSING} $text -> instance]} {
        fail "$schematic: symbol of $instance not found, see $raw"
    }

    return [list $text $raw $log]
}
