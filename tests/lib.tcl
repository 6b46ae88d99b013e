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

proc run_bench {deck netlist {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $::root build tests [pid]-[clock clicks]]
    }
    gilds::sim::run $deck $netlist $folder
}
