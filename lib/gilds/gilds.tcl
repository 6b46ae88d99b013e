package provide gilds 0.1

namespace eval gilds {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

foreach part {design netlist bench sim tables predict shifter size compare restcheck cost} {
    source [file join [file dirname [info script]] $part.tcl]
}
