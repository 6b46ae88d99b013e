package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gilds

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the parameters of one corner of the limits file, as .param lines
proc corner_params {name} {
    set text [read_text [file join $::root signoff pmilfd4.limits.toml]]
    foreach block [split [string map [list {[[corner]]} \x01] $text] \x01] {
        if {[regexp "name = \"$name\"" $block] && [regexp {params = \{([^\}]*)\}} $block -> body]} {
            set lines {}
            foreach pair [split $body ,] {
                lassign [split $pair =] key value
                lappend lines ".param [string trim $key]=[string trim $value]"
            }
            regexp {vdd = ([0-9.]+)} $block -> vdd
            regexp {temp = (-?[0-9.]+)} $block -> temp
            return [list $vdd $temp [join $lines \n]]
        }
    }
    error "corner $name is not in the limits file"
}

# run a bench deck on a netlist at the typical corner and return
# {figures output} with the figures printed as "name = number"
proc run_bench {deck netlist {folder ""}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    lassign [corner_params tt] vdd temp params
    set lines [split $deck \n]
    set text [lindex $lines 0]\n
    append text ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    append text ".temp $temp\n.param vdd=$vdd\n$params\n"
    append text $netlist\n
    append text [join [lrange $lines 1 end] \n]
    append text \n
    if {$folder eq ""} {
        set folder [file join $::root build tests [pid]-[clock clicks]]
    }
    file mkdir $folder
    write_text [file join $folder deck.sp] [string map {".control" ".control\nset num_threads=1"} $text]
    set status [catch {exec ngspice -b [file join $folder deck.sp] 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return [list $figures $output]
}
