source [file join [file dirname [info script]] lib.tcl]

set design [gilds::design::read [file join $root designs pmilfd4.sized.tcl]]
set deck [gilds::bench::states $design]
set standin [read_text [file join $root tests cases standin_states.spice]]

# limits of the project's rows state_spread and state_offset; at the
# bench's 20 ps step the offset of the stand-in's 0.6 V sine reads up to
# 0.15 mV off, so offsets are held to 0.2 mV
set spread_limit 0.5
set offset_limit 10.0

proc states {args} {
    set netlist [fill $::standin {f0 1.0 spread 0 tilt 0 offset 0 skew 0 vdie -9} $args]
    lassign [run_bench $::deck $netlist] figures output
    foreach name {state_spread_pct state_offset_mv} {
        if {![dict exists $figures $name]} {
            error "the bench printed no $name:\n[string range $output end-2000 end]"
        }
        if {[llength [dict get $figures $name]] != 1} {
            error "the bench printed $name more than once"
        }
    }
    list [lindex [dict get $figures state_spread_pct] 0] [lindex [dict get $figures state_offset_mv] 0] $output
}

# the 2 fC starts keep memory at plus and minus 1 V, so the spread of a
# point is 2 * spread * (1 + tilt * (VTUNE - 0.9)) over a mean of 1
proc expected_spread {spread tilt} {
    expr {200.0 * $spread * (1 + abs($tilt) * 0.6)}
}

test states-one "one state at every start passes both rows" -body {
    lassign [states] spread offset
    list [expr {$spread < 0.01}] [expr {$offset < 0.2}]
} -result {1 1}

# the read window of a run must hold the cycles of a slow ring; the
# extracted core runs at 0.47 GHz at the slow end of ff_cold
test states-slow "a ring at 0.42 GHz is read at every start" -body {
    lassign [states f0 0.42] spread offset
    list [expr {$spread < 0.01}] [expr {$offset < 0.2}]
} -result {1 1}

test states-spread-past "a frequency that follows the start just past the limit fails state_spread" -body {
    lassign [states spread 0.00275] spread offset
    list [expr {abs($spread - [expected_spread 0.00275 0]) < 0.01}] [expr {$spread > $::spread_limit}]
} -result {1 1}

test states-under "a spread and an offset just under their limits pass" -body {
    lassign [states spread 0.00225 offset 0.0095] spread offset
    list [expr {abs($spread - [expected_spread 0.00225 0]) < 0.01}] [expr {$spread < $::spread_limit}] \
        [expr {abs($offset - 9.5) < 0.2}] [expr {$offset < $::offset_limit}]
} -result {1 1 1 1}

test states-offset-past "an offset just past the limit fails state_offset" -body {
    lassign [states offset 0.0105] spread offset
    list [expr {abs($offset - 10.5) < 0.2}] [expr {$offset > $::offset_limit}]
} -result {1 1}

test states-spread-top "the worst spread is taken at the top of VTUNE" -body {
    lassign [states spread 0.002 tilt 1] spread
    expr {abs($spread - [expected_spread 0.002 1]) < 0.01}
} -result 1

test states-spread-bottom "the worst spread is taken at the bottom of VTUNE" -body {
    lassign [states spread 0.002 tilt -1] spread
    expr {abs($spread - [expected_spread 0.002 -1]) < 0.01}
} -result 1

test states-offset-positive "the largest offset comes from the positive 2 fC start" -body {
    lassign [states offset 0.002 skew 0.006] spread offset
    expr {abs($offset - 8.0) < 0.2}
} -result 1

test states-offset-negative "the largest offset comes from the negative 2 fC start" -body {
    lassign [states offset 0.002 skew -0.006] spread offset
    expr {abs($offset - 8.0) < 0.2}
} -result 1

test states-dead "a start that does not oscillate voids the bench" -body {
    lassign [states vdie -0.5] spread offset output
    list $spread $offset [regexp {start 4 at VTUNE point 0 gives no full swing} $output]
} -result {99 999 1}

test states-missing "a missing core netlist prints no figure" -body {
    lassign [run_bench $deck ""] figures
    dict exists $figures state_spread_pct
} -result 0

test states-garbled "a core netlist cut short prints no figure" -body {
    lassign [run_bench $deck [string map {".ends pmilfd4_core" ""} $standin]] figures
    dict exists $figures state_spread_pct
} -result 0

test states-committed "the committed start-state bench is the one the template writes" -body {
    expr {[read_text [file join $root benches states.sp]] eq $deck}
} -result 1

cleanupTests
