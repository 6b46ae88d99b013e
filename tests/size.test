source [file join [file dirname [info script]] lib.tcl]

set choices [gilds::design::choices [file join $root designs pmilfd4.tcl]]

proc sized_with {args} {
    set design $::choices
    foreach {path value} $args {
        dict set design {*}[split $path .] $value
    }
    if {[catch {gilds::size::core $design} message]} {
        return [list error $message]
    }
    return [list sized $message]
}

test size-snap "sides snap to the grid and a device keeps at least one finger" -body {
    list [gilds::size::snap 4.93 0.1] [gilds::size::snap 4.96 0.1] [gilds::size::fingers 0.3 2.0] [gilds::size::fingers 15.2 2.0]
} -result {4.9 5.0 1 8}

test size-slow-end-out-of-reach "a slow-end margin that no fixed share reaches fails with the best figure" -body {
    sized_with targets.margin_low_pct 60 fixed.lengths {0.5 0.55}
} -match glob -result {error {fixed: no length of 0.5 0.55 brings the slow end to 0.625 GHz, the best gives 0.* GHz}}

test size-headroom "a fixed share that reaches the slow end with the loads just under the chosen headroom fails" -body {
    sized_with fixed.headroom 1.1
} -match glob -result {error {fixed: at l 0.55 the slow end reaches 0.79* GHz but the loads keep only 1.09 of the stage current in headroom}}

test size-fast-end-out-of-reach "a fast-end margin that no degeneration reaches fails" -body {
    sized_with targets.margin_high_pct 200
} -match glob -result {error {degen: no length from 40 um down leaves the fast end at 3.000 GHz at every corner*}}

test size-m56-saturation "M5 and M6 closer to saturation at ss_cold than the least margin fail" -body {
    set gilds::size::least_margin 0.2
    set result [sized_with]
    set gilds::size::least_margin 0.05
    set result
} -match glob -result {error {inject: M5 and M6 keep 1?? mV above saturation at ss_cold, under 200 mV}}

# the shifter's sizing alone, on the core's targets
proc shifter_with {args} {
    set design $::choices
    foreach {path value} $args {
        dict set design {*}[split $path .] $value
    }
    if {[catch {gilds::shifter::size $design [dict create targets [dict get $design targets]]} message]} {
        return [list error $message]
    }
    return [list sized $message]
}

test size-shifter-gain "a receiver gain that no count of units reaches fails with the best figure" -body {
    shifter_with shifter.gain 40
} -match glob -result {error {shifter: no receiver of up to 8 units gives a gain of 40 at every corner, 8 give *}}

test size-shifter-second "the receiver takes no fewer units than the second inverter, and the last two taper up from it" -body {
    lassign [shifter_with shifter.second 4] kind sized
    list $kind [expr {[dict get $sized inv1n nf] >= 4}] [dict get $sized inv2n nf] \
        [expr {[dict get $sized inv3n nf] >= 4 && [dict get $sized inv4n nf] >= [dict get $sized inv3n nf]}]
} -result {sized 1 4 1}

cleanupTests
