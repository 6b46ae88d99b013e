source [file join [file dirname [info script]] lib.tcl]

# the supply step bench on the Adler stand-in, whose supply terms make the
# slips: a lasting move of the output crossings at either step, a pushing
# that takes the ring out of lock for the low window, and a shift of the
# phase that the outputs show
set design [gilds::design::read [file join $root designs pmilfd4.sized.tcl]]
set deck [gilds::bench::vstep $design]
set standin [read_text [file join $root tests cases standin_lock.spice]]
set n [dict get $gilds::bench::inputs rf4 n]
set centre [dict get $gilds::bench::inputs rf4 centre]
set conditions [gilds::sim::corner_params tt]
set swing [expr {2 * [dict get $conditions rf4_amp]}]
set drop [dict get $conditions vstep]
set window [dict get $gilds::bench::supply window]
set failing [expr {2 * $window * $n}]

proc standin {args} {
    fill $::standin [list f0 1.0 slope 0 pull 0 ain $::swing amp 0.3 ramp_ns 0.2 \
        kinj 0 mdiv $::n kinj2 0 mdiv2 4.5 push 0 jumpdown 0 jumpup 0 shift 0] $args
}

# injection that gives a lock range of plus or minus half (Hz, at the input)
proc strength {half} {
    expr {2.0 * $half / ($::n * $::swing)}
}

# figures and the echoed count of the run that the bench printed last
proc measure {netlist} {
    lassign [run_bench $::deck $netlist] figures output
    if {![dict exists $figures slips] || [llength [dict get $figures slips]] != 1} {
        error "the bench printed no single slips:\n[string range $output end-3000 end]"
    }
    set result [dict create output $output slips [lindex [dict get $figures slips] 0]]
    if {[dict exists $figures phase_max]} {
        dict set result phase_max [lindex [dict get $figures phase_max] 0]
    }
    set pattern {vstep: VTUNE (\S+) V, (\S+) slips after the step down and (\S+) after the step up, phase at most (\S+) input periods from its locked value, lock test over the last \d+ cycles (\S+) down and (\S+) up}
    set counts [regexp -all -inline $pattern $output]
    dict set result counts [expr {[llength $counts] / 7}]
    if {[llength $counts] > 0} {
        lassign [lrange $counts end-6 end] -> vtune down up worst ok1 ok2
        dict set result last [dict create vtune $vtune down $down up $up worst $worst ok1 $ok1 ok2 $ok2]
    }
    return $result
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test vstep-jump-down "a move of the crossings by one input period at the step down counts one slip, in the low window" -body {
    set result [measure [standin kinj [strength 0.2e9] jumpdown [expr {1.0 / $n}]]]
    dict with result {}
    list $slips [dict get $last down] [dict get $last up]
} -result {1 1 0}

test vstep-jump-up "a move of the crossings by one input period at the step up counts one slip, in the high window" -body {
    set result [measure [standin kinj [strength 0.2e9] jumpup [expr {1.0 / $n}]]]
    dict with result {}
    list $slips [dict get $last down] [dict get $last up]
} -result {1 0 1}

test vstep-jump-short "a move of 0.4 input period counts none and shows in the largest phase" -body {
    set result [measure [standin kinj [strength 0.2e9] jumpdown [expr {0.4 / $n}]]]
    dict with result {}
    puts "vstep-jump-short: phase at most $phase_max input periods"
    list $slips [expr {$phase_max > 0.35 && $phase_max < 0.45}]
} -result {0 1}

test vstep-wrap "a locked phase half an input period from the crossing of shift 0 counts none" -body {
    set result [measure [standin kinj [strength 0.2e9] shift [expr {0.5 / $n}]]]
    dict with result {}
    list $slips [expr {$phase_max < 0.05}] $counts
} -result {0 1 1}

# with the step down a pushing of -0.25 GHz/V runs the ring 4 |push| vstep
# GHz fast at the input against a lock range of plus or minus half, so the
# phase beats at Adler's rate for the whole low window and locks again in
# the high one; the output runs early, so VTUNE moves down
test vstep-drift "a ring pushed out of lock for the low window counts about the input periods moved" -body {
    set half 0.04e9
    set push -0.25
    set offset [expr {abs($n * $push * $drop) * 1e9}]
    set beat [expr {sqrt($offset ** 2 - $half ** 2)}]
    set expect [expr {$beat * $window * $n / $centre}]
    set result [measure [standin kinj [strength $half] push $push]]
    dict with result {}
    set down [dict get $last down]
    puts [format "vstep-drift: expected %.1f input periods in the low window, counted %s, printed %s" $expect $down $slips]
    list [close_to $down $expect [expr {0.1 * $expect + 1}]] [expr {$slips == $down + [dict get $last up]}] \
        [dict get $last ok1] [regexp {VTUNE moves by -0.05 V} $output] [regexp {VTUNE moves by -0.1 V} $output]
} -result {1 1 0 1 1}

test vstep-not-locked "a divider that never locks prints the failing value and the reason" -body {
    # free-running 0.3 % above 1.0 GHz with no injection
    set result [measure [standin f0 1.003]]
    dict with result {}
    list [expr {$slips == $failing}] [dict exists $result phase_max] \
        [regexp {no VTUNE of the search locks by 4} $output] \
        [regexp {the bench could not show lock through the step} $output]
} -result {1 0 1 1}

# the first VTUNE of the search lies near one end of a window 0.2 V wide,
# and the step pushes the ring out of it there; a move of 0.05 V toward the
# middle holds lock through the step
test vstep-move-up "a step that unlocks the ring near the low end of the window moves VTUNE up and then counts none" -body {
    set slope 0.5
    set vexact [expr {0.9 + 0.15e9 / ($n * $slope * 1e9)}]
    set f0 [expr {$centre / $n / 1e9 - $slope * ($vexact - 0.3)}]
    set result [measure [standin f0 $f0 slope $slope kinj [strength 0.2e9] push 0.25]]
    dict with result {}
    list $slips [regexp {VTUNE moves by 0.05 V} $output] [close_to [dict get $last vtune] 0.95 1e-3]
} -result {0 1 1}

test vstep-move-down "a step that unlocks the ring near the high end of the window moves VTUNE down and then counts none" -body {
    set slope 0.5
    set vexact [expr {0.9 - 0.15e9 / ($n * $slope * 1e9)}]
    set f0 [expr {$centre / $n / 1e9 - $slope * ($vexact - 0.3)}]
    set result [measure [standin f0 $f0 slope $slope kinj [strength 0.2e9] push -0.25]]
    dict with result {}
    list $slips [regexp {VTUNE moves by -0.05 V} $output] [close_to [dict get $last vtune] 0.85 1e-3]
} -result {0 1 1}

test vstep-missing "a missing core netlist prints no figure" -body {
    lassign [run_bench $deck ""] figures
    dict exists $figures slips
} -result 0

test vstep-garbled "a core netlist cut short prints no figure" -body {
    lassign [run_bench $deck [string map {".ends pmilfd4_core" ""} [standin kinj [strength 0.2e9]]]] figures
    dict exists $figures slips
} -result 0

test vstep-windows "the step down comes after the lock test and each window lasts 200 output cycles" -body {
    regexp {\nvdd VDD 0 pwl\(0 \{vdd\} (\S+) \{vdd\} \{\S+ \+ tedge\} \{vdd - vstep\} (\S+) \{vdd - vstep\} \{\S+ \+ tedge\} \{vdd\}\)\n} $deck -> down up
    set lock $gilds::bench::lock
    set before [expr {[dict get $lock start_ns] * 1e-9 + ([dict get $lock settle] + [dict get $lock count] + 1) * $n / $centre}]
    list [close_to $down $before 1e-12] [close_to [expr {$up - $down}] [expr {$window * $n / $centre}] 1e-12] \
        [regexp "tran 20p \[0-9.e-\]+\n" $deck]
} -result {1 1 1}

test vstep-committed "the committed vstep bench is the one the template writes" -body {
    expr {[read_text [file join $root benches vstep.sp]] eq $deck}
} -result 1

test vstep-move "the bench moves VTUNE by the move of the supply settings" -body {
    list [dict get $gilds::bench::supply move] [regexp {let value = \$shift \+ 0.05\n} $deck] [regexp {let value = \$shift - 0.05\n} $deck]
} -result {0.05 1 1}

cleanupTests
