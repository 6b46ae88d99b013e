source [file join [file dirname [info script]] lib.tcl]

# the ring must reach full swing from a kick of at most 1 mV within this
# many of its own cycles, at both ends of the VTUNE span
set most_cycles 10
set design [gilds::design::read [file join $root designs pmilfd4.sized.tcl]]
set deck [gilds::bench::startup $design]

proc startup {netlist} {
    lassign [run_bench $::deck $netlist] figures output
    set result {}
    foreach name {start_cycles_0 start_cycles_1 kick_mv_0 kick_mv_1} {
        if {![dict exists $figures $name]} {
            error "the start-up bench printed no $name:\n[string range $output end-2000 end]"
        }
        lappend result [lindex [dict get $figures $name] 0]
    }
    return $result
}

proc judged {values} {
    lassign $values low high kick_low kick_high
    list [expr {$low <= $::most_cycles}] [expr {$high <= $::most_cycles}] \
        [expr {$kick_low <= 1.0 && $kick_low > 0}] [expr {$kick_high <= 1.0 && $kick_high > 0}]
}

test startup-schematic "the schematic starts from the kick at both VTUNE ends" -body {
    set values [startup [read_text [file join $root cells pmilfd4_core.spice]]]
    puts "schematic: start cycles [lrange $values 0 1], kick [lrange $values 2 3] mV"
    judged $values
} -result {1 1 1 1}

test startup-extracted "the extracted netlist starts from the kick at both VTUNE ends" -body {
    set path [file join $root build extracted pmilfd4_core.spice]
    if {![file exists $path]} {
        error "$path is missing: run signoff extract first"
    }
    set values [startup [read_text $path]]
    puts "extracted: start cycles [lrange $values 0 1], kick [lrange $values 2 3] mV"
    judged $values
} -result {1 1 1 1}

test startup-committed "the committed start-up bench is the one the template writes" -body {
    expr {[read_text [file join $root benches startup.sp]] eq $deck}
} -result 1

cleanupTests
